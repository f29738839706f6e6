pudrx_tia unit bench: DC stack, open-loop gain A, input impedance, closed-loop transimpedance
* Bias lines from an ideal stand-in: I_ref = 18 uA into a diode-connected
* follower-sink unit (VBN) and a diode-connected rail-source unit (VBP); VCM
* from a self-biased 1:10 replica half; VKEEP from a 0.6 V source. Each input
* sees R_th = 200 ohm (4 R_s) + 40 ohm (4 R_sw) from a differential source
* whose middle has no DC path and 100 pF to VSS, as the mixer's AC-coupled RF
* port: R_th for the differential mode, nearly open for the common mode.
* Figures. DC stack (operating point): vcm (VCM line), vx, vy (input and
* output CM), vddt, vg (inverter gates), vgs_f, vgs_n, vsg_p, headroom
* (VDD - VDDT), i_vdd_ma and i_ratio (VDD-port current, and in units of
* 18 uA), unit counts of the rail, follower sink, inverter N and CMFB tail,
* vcm_err_mv (output CM - VCM), vout_dm_mv (output offset). Small signal,
* differential drive: a_10k, a_1m (half open-loop gain A = -v(OUTP)/v(INP) in
* place), zin_10k, zin_1m (port impedance, C_BB included), zt_10k (half
* closed-loop transimpedance v(OUTP)/(V_th/R_th)), f3db_mhz (differential
* output), cg_db = 20 log10(3.6 Z_T/R_th) and cg_18a_db = 20 log10(1.8 A).
.include ../../circuits/pudrx_tia.spice

.subckt tia_standin VBP VBN VCM VDD VSS
IRN  VDD VBN 18u
XDN  VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
IRP  VBP VSS 18u
XDP  VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* replica half, one unit of each device, output tied to the follower gate
XRF  VDD VCM GR VSS sky130_fd_pr__nfet_03v3_nvt w=100 l=0.6 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
XRK  GR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN  VCM GR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XRP  VCM GR VDDTR VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
XRS  VDDTR VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 m=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
CRC  VCM VSS 10p
.ends tia_standin

VDDA vdda 0 {vdd}
VDUT vddp 0 {vdd}
VPD  pd 0 0
VKP  vkeep 0 0.6
XB   vbp vbn vcm vdda 0 tia_standin

VSP  sp1 m dc 0 ac 0.5
VSN  sn1 m dc 0 ac 0.5 180
CM0  m 0 100p
RM0  m 0 1g
RSP  sp1 sp2 200
RSN  sn1 sn2 200
RWP  sp2 inp 40
RWN  sn2 inn 40

XDUT inp inn outp outn outp outn vbp vbn vcm vkeep pd vddp 0 pudrx_tia
CLP  outp 0 1p
CLN  outn 0 1p

.control
set num_threads=1
op
let vcm = v(vcm)
let vx = (v(inp)+v(inn))/2
let vy = (v(outp)+v(outn))/2
let vddt = v(xdut.vddt)
let vg = v(xdut.xhp.g)
let vgs_f = v(inp) - v(xdut.xhp.g)
let vgs_n = v(xdut.xhp.g)
let vsg_p = v(xdut.vddt) - v(xdut.xhp.g)
let headroom = v(vdda) - v(xdut.vddt)
let i_vdd_ma = -i(vdut)*1e3
let i_ratio = -i(vdut)/18e-6
let vout_dm_mv = (v(outp)-v(outn))*1e3
let vcm_err_mv = (vy - vcm)*1e3
let vx_err_mv = (vx - vcm)*1e3
let vtp = v(xdut.xcm.tp)
let vcms = v(xdut.cms)
let vcss = v(xdut.xcm.css)
let vcs = v(xdut.xcm.vcs)
let i_rail_u = @m.xdut.xrl.xrs.msky130_fd_pr__pfet_01v8[id]/18e-6
let i_foll_u = @m.xdut.xhp.xsk.msky130_fd_pr__nfet_01v8[id]/18e-6
let i_invn_u = @m.xdut.xhp.xn.msky130_fd_pr__nfet_01v8_lvt[id]/18e-6
let i_tail_u = @m.xdut.xcm.xmt.msky130_fd_pr__pfet_01v8[id]/18e-6
print vcm vx vy vddt vg vgs_f vgs_n vsg_p headroom i_vdd_ma i_ratio vout_dm_mv vcm_err_mv vx_err_mv vtp vcms vcss vcs i_rail_u i_foll_u i_invn_u i_tail_u

ac dec 50 1k 1g
let vo = v(outp)-v(outn)
let a = -v(outp)/v(inp)
let zin = v(inp)/((v(sp2)-v(inp))/40)
let zt = v(outp)*240/0.5
let vodb = db(vo)
let am = mag(a)
let zinm = mag(zin)
let ztm = mag(zt)
meas ac a_10k find am at=10e3
meas ac a_1m find am at=1e6
meas ac zin_10k find zinm at=10e3
meas ac zin_1m find zinm at=1e6
meas ac zt_10k find ztm at=10e3
meas ac vo_ref find vodb at=10e3
let vo3 = vo_ref - 3
meas ac f3db when vodb=vo3 fall=1
let f3db_mhz = f3db/1e6
let cg_db = 20*log10(3.6*zt_10k/240)
let cg_18a_db = 20*log10(1.8*a_10k)
print a_10k a_1m zin_10k zin_1m zt_10k f3db_mhz cg_db cg_18a_db
.endc
.end
