pudrx_bias + pudrx_trim: operating point at one trim code, with two TIAs as loads
* Operating point at the corner (code 8, the tt trim; set code to change it:
* signoff sim benches/unit/bias.toml bias_op --corner ss_cold --at code=11),
* then the drift of I_core and of I(VDDR) over supply (1.62, 1.8, 1.98 V) and
* temperature (-40, 0, 27, 60, 85 C) at the corner's process, against their
* values at 27 C and 1.8 V: i_core_drift_lo_pct/hi_pct, i_vddr_drift_lo/hi_pct.
* Loads: two pudrx_tia cells on their own supply VDDL (see below). i_ref_ua is
* I_ref = IOUT/4 (the trim DAC delivers 4 x I_ref into the 4-unit VBN diode);
* tia_units: each TIA's VDD-port current in units of I_ref (208 by design: 100
* follower-sink, 100 rail-source and 8 CMFB-tail units); tia_foll_units,
* tia_rail_units: one half's follower sink (50) and the pair's rail source (100)
* in units; vddr_units: I(VDDR) in units (10); vboost_q and vprecharge_vk: the
* slew booster's comparator (near VDD: off) and the VBN pre-charge detector
* (near VSS: off).
* The active V_CM is the TIA's input common mode (vtia_in, the TIA halves' own
* self-bias, where the mixer also holds RF); the replica's inner level vrep and
* the keeper's VKEEP should sit on it: vrep_err_mv = vrep - vtia_in and
* vkeep_err_mv = VKEEP - vtia_in. The TIA's output common mode vtia_cm is held
* by its CMFB at VCMT = VDDT/2 (vtia_vcmt): vtia_cm_err_mv = vtia_cm - VCMT.
* vtia_rail_err_mv = vtia_rail - vddt_r: the TIA's rail against the replica's
* (the rail sources' drain voltages: how well 100 units track the replica).
* TIA 1 on the real bias lines: tia_headroom_v (VDD - VDDT), tia_rf_ua (DC
* current in each R_F, input to output: the CMFB's net current into an input),
* tia_tail_units, tia_tail_vsd_v and tia_tail_margin_mv (the CMFB tail: its
* current in units, VDD - TP, and that minus its V_dsat), tia_pair_vsd_v and
* tia_pair_margin_mv (the CMFB pair's drain room TP - V_in, the smaller of
* the two, and that minus V_dsat).
.include ../../circuits/pudrx_bias.spice
.include ../../circuits/pudrx_trim.spice
.include ../../circuits/pudrx_tia.spice
.param code=8
.param t0={vdd*(code-2*floor(code/2))} t1={vdd*(floor(code/2)-2*floor(code/4))}
.param t2={vdd*(floor(code/4)-2*floor(code/8))} t3={vdd*floor(code/8)}
Vcode codev 0 {code}
Vdda vdda 0 {vdd}
Vddr vddr 0 {vdd}
Vpd pd 0 0
Vt0 t0 0 {t0}
Vt1 t1 0 {t1}
Vt2 t2 0 {t2}
Vt3 t3 0 {t3}
xb icore iref vbp vbn vkeep rf pd vdda vddr 0 pudrx_bias
Vic iin icore 0
Vir iout iref 0
xt iin iout t0 t1 t2 t3 vdda 0 pudrx_trim
* RF node: a 100 pF DC block to VSS stands in for the antenna side
Crf rf 0 100p
* two TIAs (the real cells) on their own supply VDDL, not counted in the bias
* figures: the real gate loads on VBN (2 x 100 units), VBP (2 x 108 units) and
* VKEEP. Feedback pins joined to the outputs; each input sees 240 ohm and
* 100 pF to VSS (no DC path); 1 pF on each output.
Vddl vddl 0 {vdd}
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
op
let i_core_ua = i(vic)*1e6
let i_ref_ua = i(vir)*1e6/4
let i_iout_ua = i(vir)*1e6
let i_vddr_ua = -i(vddr)*1e6
let i_supply_ua = -(i(vdda)+i(vddr))*1e6
let i_tia_ua = -i(vddl)*1e6/2
let tia_units = i_tia_ua/i_ref_ua
let i_foll_u = @m.xtia1.xhp.xsk.msky130_fd_pr__nfet_01v8[id]/(i(vir)/4)
let i_rail_u = @m.xtia1.xrl.xrs.msky130_fd_pr__pfet_01v8[id]/(i(vir)/4)
let vddr_units = i_vddr_ua/i_ref_ua
let trim_ratio = i_ref_ua/i_core_ua
let vddt_r = v(xb.vddtr)
let vld = v(xb.ld)
let vlx = v(xb.lx)
let vrg = v(xb.rg)
let vra = v(xb.ra)
let vrb = v(xb.rb)
let vsc = v(xb.sc)
let vq = v(xb.q)
let vsw_mv = (v(iref)-v(vbn))*1000
let vvk = v(xb.vk)
let vss_sense = v(xb.ss)
let vtia_rail = v(xtia1.vddt)
let vtia_rail_err_mv = (v(xtia1.vddt) - v(xb.vddtr))*1e3
let vtia_in = (v(ip1)+v(in1))/2
let vtia_cm = (v(op1)+v(on1))/2
let vtia_vcmt = v(xtia1.vcmt)
let vtia_cm_err_mv = (vtia_cm - vtia_vcmt)*1e3
let vrep_err_mv = (v(xb.vrep) - vtia_in)*1e3
let vkeep_err_mv = (v(vkeep) - vtia_in)*1e3
let tia_headroom_v = v(vddl) - v(xtia1.vddt)
let tia_rf_ua = ((@m.xtia1.xcm.xm1p.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xtia1.xcm.xkp.msky130_fd_pr__nfet_01v8_lvt[id]) + (@m.xtia1.xcm.xm1n.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xtia1.xcm.xkn.msky130_fd_pr__nfet_01v8_lvt[id]))/2*1e6
let tia_tail_units = @m.xtia1.xcm.xmt.msky130_fd_pr__pfet_01v8[id]/(i(vir)/4)
let tia_tail_vsd_v = v(vddl) - v(xtia1.xcm.tp)
let tia_tail_margin_mv = (tia_tail_vsd_v - @m.xtia1.xcm.xmt.msky130_fd_pr__pfet_01v8[vdsat])*1e3
let tia_pair_vsd_v = v(xtia1.xcm.tp) - max(v(ip1), v(in1))
let tia_pair_margin_mv = (tia_pair_vsd_v - @m.xtia1.xcm.xm1p.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1e3
echo "code = $&v(codev)"
echo "i_core_ua = $&i_core_ua"
echo "i_ref_ua = $&i_ref_ua"
echo "i_iout_ua = $&i_iout_ua"
echo "i_vddr_ua = $&i_vddr_ua"
echo "i_supply_ua = $&i_supply_ua"
echo "i_tia_ua = $&i_tia_ua"
echo "tia_units = $&tia_units"
echo "tia_foll_units = $&i_foll_u"
echo "tia_rail_units = $&i_rail_u"
echo "vddr_units = $&vddr_units"
echo "trim_ratio = $&trim_ratio"
echo "vrep = $&v(xb.vrep)"
echo "vbn = $&v(vbn)"
echo "vbp = $&v(vbp)"
echo "vddt_r = $&vddt_r"
echo "vkeep = $&v(vkeep)"
echo "vtia_rail = $&vtia_rail"
echo "vtia_rail_err_mv = $&vtia_rail_err_mv"
echo "vtia_in = $&vtia_in"
echo "vtia_cm = $&vtia_cm"
echo "vtia_vcmt = $&vtia_vcmt"
echo "vtia_cm_err_mv = $&vtia_cm_err_mv"
echo "vrep_err_mv = $&vrep_err_mv"
echo "vkeep_err_mv = $&vkeep_err_mv"
echo "tia_headroom_v = $&tia_headroom_v"
echo "tia_rf_ua = $&tia_rf_ua"
echo "tia_tail_units = $&tia_tail_units"
echo "tia_tail_vsd_v = $&tia_tail_vsd_v"
echo "tia_tail_margin_mv = $&tia_tail_margin_mv"
echo "tia_pair_vsd_v = $&tia_pair_vsd_v"
echo "tia_pair_margin_mv = $&tia_pair_margin_mv"
echo "vld = $&vld"
echo "vlx = $&vlx"
echo "vrg = $&vrg"
echo "vra = $&vra"
echo "vrb = $&vrb"
echo "vsc = $&vsc"
echo "vboost_q = $&vq"
echo "vsw_drop_mv = $&vsw_mv"
echo "vprecharge_vk = $&vvk"
echo "vss_sense = $&vss_sense"
* drift over supply and temperature
set ic0 = 0
set ir0 = 0
set iclo = 1
set ichi = 0
set irlo = 1
set irhi = 0
foreach vs 1.8 1.62 1.98
  alter vdda dc=$vs
  alter vddr dc=$vs
  alter vddl dc=$vs
  foreach tc 27 -40 0 60 85
    option temp=$tc
    op
    let ic = i(vic)
    let ir = -i(vddr)
    if $ic0 = 0
      set ic0 = "$&ic"
      set ir0 = "$&ir"
    end
    let rc = ic/$ic0
    let rr = ir/$ir0
    if rc < $iclo
      set iclo = "$&rc"
    end
    if rc > $ichi
      set ichi = "$&rc"
    end
    if rr < $irlo
      set irlo = "$&rr"
    end
    if rr > $irhi
      set irhi = "$&rr"
    end
  end
end
let d1 = ($iclo - 1)*100
let d2 = ($ichi - 1)*100
let d3 = ($irlo - 1)*100
let d4 = ($irhi - 1)*100
echo "i_core_drift_lo_pct = $&d1"
echo "i_core_drift_hi_pct = $&d2"
echo "i_vddr_drift_lo_pct = $&d3"
echo "i_vddr_drift_hi_pct = $&d4"
.endc
.end
