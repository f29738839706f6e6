pudrx_bias: phase margins of the replica loop (op-amp driving VBP) and of the reference loop
* Replica loop (pm_deg): the loop is broken at VBP: an ideal source holds VBP
* at its closed-loop operating point plus 1 V AC, and its current is
* I1 = Y (1 + T), where Y is the admittance of everything on the VBP line but
* the op-amp's transconductance (the TIAs' gates among it). A second run also
* holds the op-amp's input node lx at its operating point, so that the op-amp
* cannot answer: I2 = Y. Hence T = I1/I2 - 1. Two TIAs as loads, as in bias_op.
* Reference loop (pm_ref_deg): the same at the mirror gate line rg (the
* reference op-amp's output), the second run holding both op-amp inputs (the
* core nodes ra and rb) at their operating points.
* Figures: loop_gain_dc_db and loop_phase_dc_deg (at 100 Hz), f_unity_mhz,
* pm_deg; the same with _ref for the reference loop. Trim code 8 unless set:
* signoff sim benches/unit/bias.toml bias_loop --corner ss_cold --at code=11
.include ../../circuits/pudrx_bias.spice
.include ../../circuits/pudrx_trim.spice
.include ../../circuits/pudrx_tia.spice
.param code=8
.param t0={vdd*(code-2*floor(code/2))} t1={vdd*(floor(code/2)-2*floor(code/4))}
.param t2={vdd*(floor(code/4)-2*floor(code/8))} t3={vdd*floor(code/8)}
Vdda vdda 0 {vdd}
Vddr vddr 0 {vdd}
Vddl vddl 0 {vdd}
Vpd pd 0 0
Vt0 t0 0 {t0}
Vt1 t1 0 {t1}
Vt2 t2 0 {t2}
Vt3 t3 0 {t3}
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
* loop-break sources, open (1e12 ohm) for the operating point
Vfb vbpf 0 dc 0 ac 1
Rfb vbpf vbp 1e12
Vfx lxf 0 dc 0 ac 0
Rfx lxf xb.lx 1e12
Vfg rgf 0 dc 0 ac 1
Rfg rgf xb.rg 1e12
Vfa raf 0 dc 0 ac 0
Rfa raf xb.ra 1e12
Vfb2 rbf 0 dc 0 ac 0
Rfb2 rbf xb.rb 1e12
.control
set num_threads=1
op
let vb = v(vbp)
let vx = v(xb.lx)
let vg = v(xb.rg)
let va = v(xb.ra)
let vbb = v(xb.rb)
set vgs = "$&vg"
set vas = "$&va"
set vbs = "$&vbb"
alter vfb dc=$&vb
alter vfx dc=$&vx
alter rfb=1e-3
ac dec 40 100 1g
let i1 = i(vfb)
alter rfx=1e-3
ac dec 40 100 1g
let i2 = i(vfb)
let t = ac1.i1/i2 - 1
let tmag = abs(t)
let tdb = db(t)
let tph = 180/pi*cph(t)
* each measure runs once, and signoff voids a run in which one fails
meas ac f_unity_hz when tmag=1 fall=1 > /dev/null
meas ac t_dc_db find tdb at=100 > /dev/null
meas ac ph_dc find tph at=100 > /dev/null
meas ac ph_unity find tph when tmag=1 fall=1 > /dev/null
let pm_deg = 180 + ph_unity
let f_unity_mhz = f_unity_hz/1e6
echo "loop_gain_dc_db = $&t_dc_db"
echo "loop_phase_dc_deg = $&ph_dc"
echo "f_unity_mhz = $&f_unity_mhz"
echo "pm_deg = $&pm_deg"
* reference loop
alter rfb=1e12
alter rfx=1e12
alter vfg dc=$vgs
alter vfa dc=$vas
alter vfb2 dc=$vbs
alter rfg=1e-3
ac dec 40 100 1g
let i3 = i(vfg)
alter rfa=1e-3
alter rfb2=1e-3
ac dec 40 100 1g
let i4 = i(vfg)
let tr = ac3.i3/i4 - 1
let trmag = abs(tr)
let trdb = db(tr)
let trph = 180/pi*cph(tr)
meas ac fr_unity when trmag=1 fall=1 > /dev/null
meas ac tr_dc find trdb at=100 > /dev/null
meas ac trph_dc find trph at=100 > /dev/null
meas ac trph_unity find trph when trmag=1 fall=1 > /dev/null
let pm_ref_deg = 180 + trph_unity
let f_unity_ref_mhz = fr_unity/1e6
echo "loop_gain_ref_dc_db = $&tr_dc"
echo "loop_phase_ref_dc_deg = $&trph_dc"
echo "f_unity_ref_mhz = $&f_unity_ref_mhz"
echo "pm_ref_deg = $&pm_ref_deg"
.endc
.end
