pudrx_tia unit bench: DSB noise figure at 1 MHz from .noise
* Bias lines from an ideal stand-in: I_ref = 18 uA into a diode-connected
* follower-sink unit (VBN) and a diode-connected rail-source unit (VBP). VKEEP
* is the self-biased level of a 1:10 replica half (the TIA's input common
* mode, which the bias block's keeper tracks); here it only feeds the off hold
* switches. Each input sees R_th = 200 ohm (4 R_s) + 40 ohm (4 R_sw) from a
* differential source whose middle has no DC path and 100 pF to VSS, as the
* mixer's AC-coupled RF port: R_th for the differential mode, nearly open for
* the common mode.
* The 200 ohm parts are the source: NF = 10 log10(total output noise /
* output noise of RSP and RSN) + 0.91 dB, the ideal 4-phase folding penalty
* 10 log10(pi^2/8), with the differential output noise at 1 MHz.
* Figures: vn_out_nv (differential output noise, nV/rtHz), nf_bb_db,
* nf_dsb_db; shares of the output noise power: src_share_pct (the source),
* sw_share_pct (the 40 ohm switch parts), rf_share_pct (both R_F),
* cmfb_share_pct (every CMFB device: the pair and mirror outputs on the
* inputs, the tail and the sense side), and foll_share_pct (both halves'
* followers and follower sinks).
* Run: signoff sim benches/unit/tia.toml tia_noise --corner tt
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
noise v(outp,outn) vsp lin 1 1e6 1e6 1
setplot noise1
let n_tot = onoise_spectrum^2
let n_src = onoise_rsp^2 + onoise_rsn^2
let n_sw = onoise_rwp^2 + onoise_rwn^2
let n_rf = onoise_r.xdut.xfp.xrf.rbody^2 + onoise_r.xdut.xfp.xrf.rhead^2
let n_rf = n_rf + onoise_r.xdut.xfn.xrf.rbody^2 + onoise_r.xdut.xfn.xrf.rhead^2
let n_cm = onoise.m.xdut.xcm.xm1p.msky130_fd_pr__pfet_01v8_lvt^2
let n_cm = n_cm + onoise.m.xdut.xcm.xm1n.msky130_fd_pr__pfet_01v8_lvt^2
let n_cm = n_cm + onoise.m.xdut.xcm.xm2.msky130_fd_pr__pfet_01v8_lvt^2
let n_cm = n_cm + onoise.m.xdut.xcm.xmt.msky130_fd_pr__pfet_01v8^2
let n_cm = n_cm + onoise.m.xdut.xcm.xkp.msky130_fd_pr__nfet_01v8_lvt^2
let n_cm = n_cm + onoise.m.xdut.xcm.xkn.msky130_fd_pr__nfet_01v8_lvt^2
let n_cm = n_cm + onoise.m.xdut.xcm.xkd.msky130_fd_pr__nfet_01v8_lvt^2
let n_fo = onoise.m.xdut.xhp.xf.msky130_fd_pr__nfet_03v3_nvt^2
let n_fo = n_fo + onoise.m.xdut.xhn.xf.msky130_fd_pr__nfet_03v3_nvt^2
let n_fo = n_fo + onoise.m.xdut.xhp.xsk.msky130_fd_pr__nfet_01v8^2
let n_fo = n_fo + onoise.m.xdut.xhn.xsk.msky130_fd_pr__nfet_01v8^2
let nf_bb_db = 10*log10(n_tot/n_src)
let nf_dsb_db = nf_bb_db + 10*log10(pi^2/8)
let vn_out_nv = onoise_spectrum*1e9
let src_share_pct = 100*n_src/n_tot
let sw_share_pct = 100*n_sw/n_tot
let rf_share_pct = 100*n_rf/n_tot
let cmfb_share_pct = 100*n_cm/n_tot
let foll_share_pct = 100*n_fo/n_tot
print vn_out_nv nf_bb_db nf_dsb_db src_share_pct sw_share_pct rf_share_pct cmfb_share_pct foll_share_pct
.endc
.end
