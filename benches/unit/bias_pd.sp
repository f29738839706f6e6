pudrx_bias + pudrx_trim: power-down current and the keeper's hold, from a transient
* Supplies at vdd throughout; active until 5 us, then PD high until the end, 605 us:
* long enough for the keeper's line to settle (a receiver powers down for far
* longer between listen windows than the 20 us of the wake bench).
* Figures:
*   i_active_ua     mean of I(VDDA) + I(VDDR) over 4 to 5 us (trim DAC included)
*   i_pd_ua         the same over the last 100 us of power-down, keeper included
*   vcm_active      the active V_CM: TIA 1's input common mode over 4 to 5 us
*   vrep_active, vkeep_active  the replica's inner level and VKEEP then
*   vkeep_pd_20us   VKEEP 20 us after PD rises (the receiver's wake bench)
*   vkeep_pd        VKEEP at the end; vkeep_err_mv = vkeep_pd - vcm_active
*   vkeep_drift_mv  VKEEP's change over the last 100 us (settled: near 0)
*   vrf_pd          RF at the end; vtia_in_pd, vtia_out_pd, vtia_rail_pd: TIA 1's
*                   input and output common mode and VDDT at the end
*   vbn_pd, vbp_pd  the bias lines in power-down (VSS, VDD)
* RF: 100 pF, joined to TIA 1's P input through a bench switch while active (the
* mixer's switches hold it at the active V_CM), then held by the keeper alone.
* Two TIAs on their own supply (not counted) load the bias lines and hold
* their inputs and outputs at VKEEP in power-down, as in the product; their
* VDDT/2 dividers are open at both ends there and their CMFB pairs off, so each
* TIA loads VKEEP with its leakage only.
* Trim code 8 unless set:
* signoff sim benches/unit/bias.toml bias_pd --corner ff_hot --at code=4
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
xb icore iref vbp vbn vkeep rf pd vdda vddr 0 pudrx_bias
xt icore iref t0 t1 t2 t3 vdda 0 pudrx_trim
Crf rf 0 100p
* mixer stand-in: while active, the switches hold RF at the TIA input (V_CM)
Smx rf ip1 0 pd swmx
.model swmx sw vt={-vdd/2} vh=0.1 ron=100 roff=1e12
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
.control
set num_threads=1
save vdda#branch vddr#branch vkeep rf vbn vbp ip1 in1 op1 on1 xtia1.vddt xb.vrep
tran 20n 605u 0 50n
let isup = -(i(vdda) + i(vddr))
let tin = (v(ip1) + v(in1))/2
let tout = (v(op1) + v(on1))/2
* each measure runs once, and signoff voids a run in which one fails
meas tran i_act avg isup from=4u to=5u > /dev/null
meas tran i_pd avg isup from=505u to=605u > /dev/null
meas tran vcm_active avg tin from=4u to=5u > /dev/null
meas tran vrep_active avg v(xb.vrep) from=4u to=5u > /dev/null
meas tran vkeep_active avg v(vkeep) from=4u to=5u > /dev/null
meas tran vkeep_pd_20us find v(vkeep) at=25u > /dev/null
meas tran vkeep_pd find v(vkeep) at=605u > /dev/null
meas tran vkeep_505 find v(vkeep) at=505u > /dev/null
meas tran vrf_pd find v(rf) at=605u > /dev/null
meas tran vtia_in_pd find tin at=605u > /dev/null
meas tran vtia_out_pd find tout at=605u > /dev/null
meas tran vtia_rail_pd find v(xtia1.vddt) at=605u > /dev/null
meas tran vbn_pd avg v(vbn) from=505u to=605u > /dev/null
meas tran vbp_pd avg v(vbp) from=505u to=605u > /dev/null
let i_active_ua = i_act*1e6
let i_pd_ua = i_pd*1e6
let vkeep_err_mv = (vkeep_pd - vcm_active)*1e3
let vkeep_drift_mv = (vkeep_pd - vkeep_505)*1e3
print i_active_ua i_pd_ua vcm_active vrep_active vkeep_active vkeep_pd_20us vkeep_pd
print vkeep_err_mv vkeep_drift_mv vrf_pd vtia_in_pd vtia_out_pd vtia_rail_pd vbn_pd vbp_pd
.endc
.end
