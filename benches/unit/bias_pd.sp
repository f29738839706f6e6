pudrx_bias + pudrx_trim: power-down current, from a transient
* Supplies at vdd throughout; active until 5 us, then PD high. i_pd_ua: mean of
* I(VDDA) + I(VDDR) from 15 to 25 us (10 us after PD rises), keeper included.
* RF: 100 pF, held at VCM through a bench switch while active (as the mixer and
* TIAs would), then by the keeper alone.
* Two TIAs on their own supply (not counted) load the bias lines and hold
* their inputs and outputs at VKEEP in power-down, as in the product.
.include ../../circuits/pudrx_bias.spice
.include ../../circuits/pudrx_trim.spice
.include ../../circuits/pudrx_tia.spice
.param code=8
.param t0={vdd*(code-2*floor(code/2))} t1={vdd*(floor(code/2)-2*floor(code/4))}
.param t2={vdd*(floor(code/4)-2*floor(code/8))} t3={vdd*floor(code/8)}
Vdda vdda 0 {vdd}
Vddr vddr 0 {vdd}
Vddl vddl 0 {vdd}
Vpd pd 0 pwl(0 0 5u 0 5.001u {vdd})
Vt0 t0 0 {t0}
Vt1 t1 0 {t1}
Vt2 t2 0 {t2}
Vt3 t3 0 {t3}
xb icore iref vbp vbn vcm vkeep rf pd vdda vddr 0 pudrx_bias
xt icore iref t0 t1 t2 t3 vdda 0 pudrx_trim
Crf rf 0 100p
* mixer stand-in: while active, the TIAs hold RF at V_CM through the switches
Smx rf vcm 0 pd swmx
.model swmx sw vt={-vdd/2} vh=0.1 ron=100 roff=1e12
* two TIAs (the real cells) on their own supply VDDL, not counted in the bias
* figures: the real gate loads on VBN (2 x 102 units), VBP (2 x 104 units), VCM
* and VKEEP. Feedback pins joined to the outputs; each input sees 240 ohm and
* 100 pF to VSS (no DC path); 1 pF on each output.
xtia1 ip1 in1 op1 on1 op1 on1 vbp vbn vcm vkeep pd vddl 0 pudrx_tia
xtia2 ip2 in2 op2 on2 op2 on2 vbp vbn vcm vkeep pd vddl 0 pudrx_tia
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
.control
set num_threads=1
tran 5n 25u
let isup = -(i(vdda) + i(vddr))
meas tran i_act avg isup from=4u to=5u
meas tran i_pd avg isup from=15u to=25u
meas tran v_keep avg v(vkeep) from=15u to=25u
meas tran v_rf avg v(rf) from=15u to=25u
meas tran v_cm avg v(vcm) from=4u to=5u
meas tran v_bn avg v(vbn) from=15u to=25u
meas tran v_bp avg v(vbp) from=15u to=25u
let i_active_ua = i_act*1e6
let i_pd_ua = i_pd*1e6
let vbp_pd = v_bp
echo "i_active_ua = $&i_active_ua"
echo "i_pd_ua = $&i_pd_ua"
echo "vkeep_pd = $&v_keep"
echo "vrf_pd = $&v_rf"
echo "vcm_active = $&v_cm"
echo "vbn_pd = $&v_bn"
echo "vbp_pd = $&vbp_pd"
.endc
.end
