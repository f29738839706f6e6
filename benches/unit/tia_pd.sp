pudrx_tia unit bench: power-down current and wake-up, from a transient
* Bias lines from an ideal stand-in: I_ref = 18 uA into a diode-connected
* follower-sink unit (VBN) and a diode-connected rail-source unit (VBP); VCM
* from a self-biased 1:10 replica half; VKEEP from a 0.6 V source. In
* power-down the stand-in ties VBN to VSS and VBP to VDD through ideal
* switches; otherwise ideal buffers drive the lines at their reference levels,
* so the lines are back the instant PD falls and the wake time is the TIA's
* own. PD rises at 1 us and falls at 21 us (20 us of power-down). Figures:
* i_pd_ua and i_keep_ua, the TIA's VDD-port and VKEEP currents, each the mean
* over the last 10 us of power-down; t_wake_us, the last exit of the output
* CM from +-10 mV of its value 10 us after the release; t_iwake_us, the same
* for the VDD-port current within +-2%; cm_error_mv, output CM - VCM.
* Each input sees R_th = 200 ohm (4 R_s) + 40 ohm (4 R_sw) from a source
* whose middle has no DC path and 100 pF to VSS, as the mixer's AC-coupled
* RF port.
.include ../../circuits/pudrx_tia.spice

.subckt tia_standin VBP VBN VCM PD VDD VSS
* references, always on: I_ref into unit diodes, and the replica
IRN  VDD VBN0 18u
XDN  VBN0 VBN0 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
IRP  VBP0 VSS 18u
XDP  VBP0 VBP0 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRF  VDD VCM0 GR VSS sky130_fd_pr__nfet_03v3_nvt w=100 l=0.6 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
XRK  GR VBN0 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN  VCM0 GR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XRP  VCM0 GR VDDTR VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
XRS  VDDTR VBP0 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 m=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
CRC  VCM0 VSS 10p
* ideal line drivers: the reference levels when active, the rails in power-down
EBN  VBNA VSS VBN0 VSS 1
EBP  VBPA VSS VBP0 VSS 1
ECM  VCM VSS VCM0 VSS 1
SBN1 VBN VBNA VSS PD swact
SBN2 VBN VSS PD VSS swpd
SBP1 VBP VBPA VSS PD swact
SBP2 VBP VDD PD VSS swpd
.ends tia_standin
.model swpd sw vt={vdd/2} vh=0.05 ron=1 roff=1e12
.model swact sw vt={-vdd/2} vh=0.05 ron=1 roff=1e12

VDDA vdda 0 {vdd}
VDUT vddp 0 {vdd}
VPD  pd 0 pwl(0 0 1u 0 1.001u {vdd} 21u {vdd} 21.001u 0)
VKP  vkeep 0 0.6
XB   vbp vbn vcm pd vdda 0 tia_standin

VSP  sp1 m dc 0
VSN  sn1 m dc 0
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
save outp outn vcm i(vdut) i(vkp) inp inn
option method=gear
tran 2n 31u 0 20n
let icm = (v(outp)+v(outn))/2
let idd = -i(vdut)
let ikp = -i(vkp)
meas tran i_act avg idd from=0.5u to=0.99u
meas tran i_pd avg idd from=11u to=21u
meas tran i_keep avg ikp from=11u to=21u
meas tran cm_pd_v find icm at=20.9u
meas tran cm_final_v find icm at=31u
meas tran vcm_final_v find v(vcm) at=31u
meas tran idd_final find idd at=31u
let i_act_ma = i_act*1e3
let i_pd_ua = i_pd*1e6
let i_keep_ua = i_keep*1e6
* last exits after the release at 21 us (0 if the band is never left)
let after = time gt 21u
let cm_out = abs(icm - cm_final_v) gt 0.01
let i_out = abs(idd - idd_final) gt 0.02*idd_final
let t_wake_us = maximum(time*cm_out*after)*1e6 - 21
let t_iwake_us = maximum(time*i_out*after)*1e6 - 21
if t_wake_us < 0
  let t_wake_us = 0
end
if t_iwake_us < 0
  let t_iwake_us = 0
end
let cm_error_mv = (cm_final_v - vcm_final_v)*1e3
print i_act_ma i_pd_ua i_keep_ua cm_pd_v cm_final_v cm_error_mv t_wake_us t_iwake_us
.endc
.end
