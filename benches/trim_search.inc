* Trim search (specification: the trim is chosen at 27 C and typical supply from the
* replica current, for each process corner and mismatch sample, then held across supply
* and temperature). Every bench that runs the whole receiver includes this block before
* its own, so that each row is judged at the code the part would use. It needs the
* stimulus' parameters (tcode, pd0, pd1, ramp0), the carrier VDDREF, the trim pins' sources
* vt0..vt3 and the replica probe vprobe_r. It leaves the circuit at the corner's own supply
* and temperature, with tcode set, PD low and the supplies flat, and prints trim_code and
* trim_irep_ua. The nominal replica current I(VDDA_R) is 180 uA (10 units of 18 uA).
* A successive approximation keeps the highest code at or below nominal; the next code
* up is taken instead where it lies closer. The circuit is loaded once at 1.8 V and 27 C
* and each code is set by altering the trim pins' sources, so the search costs one reset
* and six operating points.
.control
set num_threads=1
let trim_v = @vvddref[dc]
set trim_vdd = "$&trim_v"
set trim_code = 0
alterparam pd0 = 0
alterparam pd1 = 0
alterparam ramp0 = 1
alterparam vdd = 1.8
alterparam tcode = 0
reset
option temp=27
foreach trim_bit 8 4 2 1
  let trim_try = $trim_code + $trim_bit
  let trim_b0 = 1.8 * (trim_try - 2 * floor(trim_try / 2))
  let trim_b1 = 1.8 * (floor(trim_try / 2) - 2 * floor(trim_try / 4))
  let trim_b2 = 1.8 * (floor(trim_try / 4) - 2 * floor(trim_try / 8))
  let trim_b3 = 1.8 * (floor(trim_try / 8) - 2 * floor(trim_try / 16))
  alter vt0 dc = $&trim_b0
  alter vt1 dc = $&trim_b1
  alter vt2 dc = $&trim_b2
  alter vt3 dc = $&trim_b3
  op
  let trim_i = i(v.xdut.vprobe_r)
  if trim_i le 180e-6
    set trim_code = "$&trim_try"
  end
end
* the chosen code and the next one up
set trim_irep = 0
foreach trim_step 0 1
  let trim_try = $trim_code + $trim_step
  if trim_try le 15
    let trim_b0 = 1.8 * (trim_try - 2 * floor(trim_try / 2))
    let trim_b1 = 1.8 * (floor(trim_try / 2) - 2 * floor(trim_try / 4))
    let trim_b2 = 1.8 * (floor(trim_try / 4) - 2 * floor(trim_try / 8))
    let trim_b3 = 1.8 * (floor(trim_try / 8) - 2 * floor(trim_try / 16))
    alter vt0 dc = $&trim_b0
    alter vt1 dc = $&trim_b1
    alter vt2 dc = $&trim_b2
    alter vt3 dc = $&trim_b3
    op
    let trim_i = i(v.xdut.vprobe_r)
    if $trim_step eq 0
      set trim_irep = "$&trim_i"
    else
      if abs(trim_i - 180e-6) lt abs($trim_irep - 180e-6)
        set trim_code = "$&trim_try"
        set trim_irep = "$&trim_i"
      end
    end
  end
end
let trim_iua = $trim_irep * 1e6
echo "trim_code = $trim_code"
echo "trim_irep_ua = $&trim_iua"
alterparam vdd = $trim_vdd
alterparam tcode = $trim_code
reset
.endc
