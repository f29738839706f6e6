* Trim search (specification: the trim is chosen at 27 C and typical supply from the
* replica current, for each process corner and mismatch sample, then held across supply
* and temperature). Every bench that runs the whole receiver includes this block before
* its own, so that each row is judged at the code the part would use. It needs the
* stimulus' parameters (tcode, pd0, pd1, ramp0) and carrier VDDREF, and the top's replica
* probe vprobe_r. It leaves the circuit at the corner's own supply and temperature, with
* tcode set, PD low and the supplies flat, and prints trim_code and trim_irep_ua. The nominal replica current I(VDDA_R) is 180 uA (10 units of 18 uA).
* A successive approximation keeps the highest code at or below nominal; the next code
* up is taken instead where it lies closer.
.control
set num_threads=1
let trim_v = @vvddref[dc]
set trim_vdd = "$&trim_v"
set trim_code = 0
alterparam pd0 = 0
alterparam pd1 = 0
alterparam ramp0 = 1
foreach trim_bit 8 4 2 1
  let trim_try = $trim_code + $trim_bit
  set trim_t = "$&trim_try"
  alterparam vdd = 1.8
  alterparam tcode = $trim_t
  reset
  option temp=27
  op
  let trim_i = i(v.xdut.vprobe_r)
  if trim_i le 180e-6
    set trim_code = "$trim_t"
  end
end
alterparam vdd = 1.8
alterparam tcode = $trim_code
reset
option temp=27
op
let trim_i = i(v.xdut.vprobe_r)
set trim_irep = "$&trim_i"
let trim_try = $trim_code + 1
set trim_t = "$&trim_try"
if trim_try le 15
  alterparam tcode = $trim_t
  reset
  option temp=27
  op
  let trim_i = i(v.xdut.vprobe_r)
  if abs(trim_i - 180e-6) lt abs($trim_irep - 180e-6)
    set trim_code = "$trim_t"
    set trim_irep = "$&trim_i"
  end
end
let trim_iua = $trim_irep * 1e6
echo "trim_code = $trim_code"
echo "trim_irep_ua = $&trim_iua"
alterparam vdd = $trim_vdd
alterparam tcode = $trim_code
reset
.endc
