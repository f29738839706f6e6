pudrx_tia unit bench: DC stack, output CM, CMFB operating point, A, Z_in, closed-loop transimpedance
* Bias lines from an ideal stand-in: I_ref = 18 uA into a diode-connected
* follower-sink unit (VBN) and a diode-connected rail-source unit (VBP). VKEEP
* is the self-biased level of a 1:10 replica half (V_GS(inverter N) +
* V_GS(follower), the TIA's input common mode, which the bias block's keeper
* tracks); here it only feeds the off hold switches. The stand-in's VBP makes
* one unit carry I_ref at V_DS = V_SG, not at the rail's V_DS as the bias
* block's replica loop does, so where the rail's headroom is small the rail
* and the CMFB tail carry less than their units (ss_cold: 95 of 100 and 7.5 of
* 8); the bias block's unit bench (signoff sim benches/unit/bias.toml bias_op)
* gives the headroom figures on the real bias lines, with the currents in
* their units. Each input sees R_th = 200 ohm (4 R_s) + 40 ohm (4 R_sw)
* from a differential source whose middle has no DC path and 100 pF to VSS, as
* the mixer's AC-coupled RF port: R_th for the differential mode, nearly open
* for the common mode.
* The input common mode is the halves' own self-bias; the CMFB pulls the
* output common mode onto VCMT = VDDT/2 (pudrx_tia_mid) by a DC current
* through R_F, steered from a fixed 8-unit tail by an lvt PMOS pair whose
* gates take CMS and VCMT directly.
* Figures, operating point:
*   vin_cm_v, vout_cm_v   input and output common mode
*   vddt_v, vcmt_v        the pair's rail and the CMFB target
*   vout_vcmt_mv          output CM - VCMT (the CMFB's residual error)
*   vout_mid_mv           output CM - VDDT/2
*   vkeep_v, vin_rep_mv   the replica level (VKEEP here) and input CM minus it
*   vg_v, vgs_f_v, vsg_p_v  inverter gates, follower V_GS, inverter P V_SG (P half)
*   headroom_v            VDD - VDDT, the rail source's room (>= 0.2 V)
*   i_rf_ua               DC current in each R_F, input to output (mean of the two
*                         halves: the CMFB's net current into each input)
*   corr_used_pct         i_rf_ua against the +-tail/2 the CMFB can steer into an input
*   tail_vsd_v, tail_margin_mv   CMFB tail: VDD - TP, and that minus its V_dsat
*   pair_vsd_v, pair_margin_mv   CMFB input pair M1P/M1N: drain room TP - V_in (the
*                         smaller of the two), and that minus V_dsat
*   pair_vsg_v            TP - VCMT
*   m2_vsd_v, m2_margin_mv  the sense device M2: TP - CMN, and that minus V_dsat
*   i_vdd_ma, i_ratio     VDD-port current, and in units of 18 uA (208 by design:
*                         100 follower-sink, 100 rail-source, 8 CMFB-tail units)
*   i_rail_u, i_foll_u, i_invn_u, i_tail_u  unit counts (100, 50 a half, 50 a half, 8)
*   vout_dm_mv            differential output offset
* Small signal, differential drive: a_10k, a_1m (half open-loop gain
* A = -v(OUTP)/v(INP) in place), zin_10k, zin_1m (port impedance, C_BB
* included), zt_10k (half closed-loop transimpedance v(OUTP)/(V_th/R_th)),
* f3db_mhz (differential output), cg_db = 20 log10(3.6 Z_T/R_th) and
* cg_18a_db = 20 log10(1.8 A).
* Run: signoff sim benches/unit/tia.toml tia_op --corner tt
.include ../../circuits/pudrx_tia.spice

.subckt tia_standin VBP VBN VKEEP VDD VSS
IRN  VDD VBN 18u
XDN  VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
IRP  VBP VSS 18u
XDP  VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* replica half, one unit of each device, output tied to the follower gate: VKEEP
XRF  VDD VKEEP GR VSS sky130_fd_pr__nfet_03v3_nvt w=100 l=0.65 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
XRK  GR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN  VKEEP GR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XRP  VKEEP GR VDDTR VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
XRS  VDDTR VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 m=5 mult=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
CRC  VKEEP VSS 10p
.ends tia_standin

VDDA vdda 0 {vdd}
VDUT vddp 0 {vdd}
VPD  pd 0 0
XB   vbp vbn vkeep vdda 0 tia_standin

VSP  sp1 m dc 0 ac 0.5
VSN  sn1 m dc 0 ac 0.5 180
CM0  m 0 100p
RM0  m 0 1g
RSP  sp1 sp2 200
RSN  sn1 sn2 200
RWP  sp2 inp 40
RWN  sn2 inn 40

XDUT inp inn outp outn outp outn vbp vbn vkeep pd vddp 0 pudrx_tia
CLP  outp 0 1p
CLN  outn 0 1p

.control
set num_threads=1
op
let vin_cm_v = (v(inp)+v(inn))/2
let vout_cm_v = (v(outp)+v(outn))/2
let vddt_v = v(xdut.vddt)
let vcmt_v = v(xdut.vcmt)
let vout_vcmt_mv = (vout_cm_v - vcmt_v)*1e3
let vout_mid_mv = (vout_cm_v - vddt_v/2)*1e3
let vkeep_v = v(vkeep)
let vin_rep_mv = (vin_cm_v - vkeep_v)*1e3
let vg_v = v(xdut.xhp.g)
let vgs_f_v = v(inp) - v(xdut.xhp.g)
let vsg_p_v = v(xdut.vddt) - v(xdut.xhp.g)
let headroom_v = v(vdda) - v(xdut.vddt)
* CMFB: net current into each input (pair device minus mirror output) is R_F's DC current
let i_m1p = @m.xdut.xcm.xm1p.msky130_fd_pr__pfet_01v8_lvt[id]
let i_m1n = @m.xdut.xcm.xm1n.msky130_fd_pr__pfet_01v8_lvt[id]
let i_kp = @m.xdut.xcm.xkp.msky130_fd_pr__nfet_01v8_lvt[id]
let i_kn = @m.xdut.xcm.xkn.msky130_fd_pr__nfet_01v8_lvt[id]
let i_tail = @m.xdut.xcm.xmt.msky130_fd_pr__pfet_01v8[id]
let i_rf_ua = ((i_m1p - i_kp) + (i_m1n - i_kn))/2*1e6
let corr_used_pct = 100*((i_m1p - i_kp) + (i_m1n - i_kn))/2/(i_tail/2)
let tail_vsd_v = v(vdda) - v(xdut.xcm.tp)
let tail_margin_mv = (tail_vsd_v - @m.xdut.xcm.xmt.msky130_fd_pr__pfet_01v8[vdsat])*1e3
let pair_vsd_v = v(xdut.xcm.tp) - max(v(inp), v(inn))
let pair_margin_mv = (pair_vsd_v - @m.xdut.xcm.xm1p.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1e3
let pair_vsg_v = v(xdut.xcm.tp) - v(xdut.vcmt)
let m2_vsd_v = v(xdut.xcm.tp) - v(xdut.xcm.cmn)
let m2_margin_mv = (m2_vsd_v - @m.xdut.xcm.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1e3
let i_vdd_ma = -i(vdut)*1e3
let i_ratio = -i(vdut)/18e-6
let vout_dm_mv = (v(outp)-v(outn))*1e3
let i_rail_u = @m.xdut.xrl.xrs.msky130_fd_pr__pfet_01v8[id]/18e-6
let i_foll_u = @m.xdut.xhp.xsk.msky130_fd_pr__nfet_01v8[id]/18e-6
let i_invn_u = @m.xdut.xhp.xn.msky130_fd_pr__nfet_01v8_lvt[id]/18e-6
let i_tail_u = i_tail/18e-6
print vin_cm_v vout_cm_v vddt_v vcmt_v vout_vcmt_mv vout_mid_mv vkeep_v vin_rep_mv
print vg_v vgs_f_v vsg_p_v headroom_v i_rf_ua corr_used_pct
print tail_vsd_v tail_margin_mv pair_vsd_v pair_margin_mv pair_vsg_v m2_vsd_v m2_margin_mv
print i_vdd_ma i_ratio i_rail_u i_foll_u i_invn_u i_tail_u vout_dm_mv

ac dec 50 1k 1g
let vo = v(outp)-v(outn)
let a = -v(outp)/v(inp)
let zin = v(inp)/((v(sp2)-v(inp))/40)
let zt = v(outp)*240/0.5
let vodb = db(vo)
let am = mag(a)
let zinm = mag(zin)
let ztm = mag(zt)
* each measure runs once, and signoff voids a run in which one fails, so none
* of the figures below can rest on a value left from elsewhere
meas ac a_10k find am at=10e3 > /dev/null
meas ac a_1m find am at=1e6 > /dev/null
meas ac zin_10k find zinm at=10e3 > /dev/null
meas ac zin_1m find zinm at=1e6 > /dev/null
meas ac zt_10k find ztm at=10e3 > /dev/null
meas ac vo_ref find vodb at=10e3 > /dev/null
let vo3 = vo_ref - 3
meas ac f3db when vodb=vo3 fall=1 > /dev/null
let f3db_mhz = f3db/1e6
let cg_db = 20*log10(3.6*zt_10k/240)
let cg_18a_db = 20*log10(1.8*a_10k)
print a_10k a_1m zin_10k zin_1m zt_10k f3db_mhz cg_db cg_18a_db
.endc
.end
