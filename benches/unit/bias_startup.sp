pudrx_bias + pudrx_trim: start-up from a supply ramp, and wake from power-down
* Trim: the code whose replica current I(VDDR) is closest to 180 uA at 27 C and
* 1.8 V is chosen first (operating points, same mismatch sample); the corner's
* temperature and supply are then restored.
* Transient: VDDA, VDDR and the load supply ramp 0 to vdd in 1 us, PD low; at
* 8 us PD rises for 20 us and falls at 28 us.
* t_start_us: last exit of I(VDDR) from +-2 % of its value at 7..8 us, after
*   the end of the ramp (0 if already inside when the ramp ends).
* t_wake_us: last exit of I(VDDR) from +-2 % of its value at 34..35 us, after
*   PD falls.
* Also printed: code (the chosen trim code), temp_c, i_vddr_ua and
* i_vddr_err_pct (I(VDDR) at 7..8 us, against 180 uA), i_wake_ua.
* Loads: two pudrx_tia cells, as in bias_op.
* Run: signoff sim benches/unit/bias.toml bias_startup --corner ss_cold
.include ../../circuits/pudrx_bias.spice
.include ../../circuits/pudrx_trim.spice
.include ../../circuits/pudrx_tia.spice
Vdda vdda 0 dc {vdd} pwl(0 0 1u {vdd})
Vddr vddr 0 dc {vdd} pwl(0 0 1u {vdd})
Vddl vddl 0 dc {vdd} pwl(0 0 1u {vdd})
Vpd pd 0 dc 0 pwl(0 0 8u 0 8.001u {vdd} 28u {vdd} 28.001u 0)
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
xb icore iref vbp vbn vkeep rf pd vdda vddr 0 pudrx_bias
xt icore iref t0 t1 t2 t3 vdda 0 pudrx_trim
Crf rf 0 100p
* two TIAs (the real cells) on their own supply VDDL, not counted in the bias
* figures: the real gate loads on VBN (2 x 100 units), VBP (2 x 108 units) and
* VKEEP. Feedback pins joined to the outputs; each input sees 240 ohm and
* 100 pF to VSS (no DC path); 1 pF on each output.
xtia1 ip1 in1 op1 on1 op1 on1 vbp vbn vkeep pd vddl 0 pudrx_tia
xtia2 ip2 in2 op2 on2 op2 on2 vbp vbn vkeep pd vddl 0 pudrx_tia
Rip1 ip1 cip1 240
Cip1 cip1 0 100p
Rin1 in1 cin1 240
Cin1 cin1 0 100p
Rip2 ip2 cip2 240
Cip2 cip2 0 100p
Rin2 in2 cin2 240
Cin2 cin2 0 100p
Cop1 op1 0 1p
Con1 on1 0 1p
Cop2 op2 0 1p
Con2 on2 0 1p
Vvdd vddref 0 {vdd}
* thermometer (bench only): I = 1 / (1 + 0.01 (T - 27)) A
Vth th 0 1
Rth th 0 1 tc1=0.01
.control
set num_threads=1
* corner temperature and supply, then the trim search at 27 C, 1.8 V
op
let tk = 27 + (-1/i(vth) - 1)/0.01
set tcorner = "$&tk"
set vddc = "$&v(vddref)"
option temp=27
alter vdda dc=1.8
alter vddr dc=1.8
alter vddl dc=1.8
set best = 0
set besterr = 1
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b0 = 1.8*($c - 2*floor($c/2))
  let b1 = 1.8*(floor($c/2) - 2*floor($c/4))
  let b2 = 1.8*(floor($c/4) - 2*floor($c/8))
  let b3 = 1.8*floor($c/8)
  alter vt0 dc=$&b0
  alter vt1 dc=$&b1
  alter vt2 dc=$&b2
  alter vt3 dc=$&b3
  op
  let e = abs(-i(vddr) - 180e-6)/180e-6
  if e < $besterr
    set besterr = "$&e"
    set best = $c
  end
end
let b0 = $vddc*($best - 2*floor($best/2))
let b1 = $vddc*(floor($best/2) - 2*floor($best/4))
let b2 = $vddc*(floor($best/4) - 2*floor($best/8))
let b3 = $vddc*floor($best/8)
alter vt0 dc=$&b0
alter vt1 dc=$&b1
alter vt2 dc=$&b2
alter vt3 dc=$&b3
alter vdda dc=$vddc
alter vddr dc=$vddc
alter vddl dc=$vddc
option temp=$tcorner
save vddr#branch
tran 2n 35u
let ir = -i(vddr)
* each measure runs once, and signoff voids a run in which one fails
meas tran i_start avg ir from=7u to=8u > /dev/null
meas tran i_wake avg ir from=34u to=35u > /dev/null
let es = abs(ir - i_start)/i_start
let ew = abs(ir - i_wake)/i_wake
meas tran t_es when es=0.02 cross=last from=0 to=8u > /dev/null
meas tran t_ew when ew=0.02 cross=last from=28u to=35u > /dev/null
let t_start_us = (t_es - 1e-6)*1e6
if t_start_us < 0
  let t_start_us = 0
end
let t_wake_us = (t_ew - 28e-6)*1e6
let i_vddr_ua = i_start*1e6
let i_vddr_err_pct = (i_start - 180e-6)/180e-6*100
let i_wake_ua = i_wake*1e6
echo "code = $best"
echo "temp_c = $tcorner"
echo "i_vddr_ua = $&i_vddr_ua"
echo "i_vddr_err_pct = $&i_vddr_err_pct"
echo "t_start_us = $&t_start_us"
echo "i_wake_ua = $&i_wake_ua"
echo "t_wake_us = $&t_wake_us"
.endc
.end
