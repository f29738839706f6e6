pudrx_tia unit bench: power-down current and wake-up, from a transient
* Bias lines from an ideal stand-in: I_ref = 18 uA into a diode-connected
* follower-sink unit (VBN) and a diode-connected rail-source unit (VBP), and a
* 1:10 replica half whose self-biased level (the TIA's input common mode) is
* VKEEP, the level the bias block's keeper is to hold. In power-down the
* stand-in ties VBN to VSS and VBP to VDD through ideal switches; otherwise
* ideal buffers drive the lines at their reference levels, so the lines are
* back the instant PD falls and the wake time is the TIA's own. VKEEP is an
* ideal buffer of the replica level at all times, so the current the TIA
* draws from it is measured, not limited: the bias block's keeper sources only
* about 0.25 uA (see bias_pd). PD rises at 1 us and falls at 21 us (20 us of
* power-down).
* Each input sees R_th = 200 ohm (4 R_s) + 40 ohm (4 R_sw) from a source
* whose middle has no DC path and 100 pF to VSS, as the mixer's AC-coupled
* RF port.
* Figures:
*   i_act_ma          VDD-port current while active (0.5 to 0.99 us)
*   i_pd_ua, i_keep_ua  VDD-port current and the current drawn from VKEEP,
*                     each the mean over the last 10 us of power-down (the
*                     VDDT/2 divider is open at both ends and the CMFB pair off,
*                     so VKEEP carries leakage only, and the CMFB tail's charge
*                     while it still discharges through M2 into the mirror)
*   vkeep_v, cm_pd_v, vddt_pd_v  VKEEP, the output CM and VDDT at the end of
*                     power-down (cm_pd_v differs from vkeep_v by the drop across
*                     the output hold switches, which carry that leakage)
*   vin_final_v, cm_final_v, vcmt_final_v  input CM, output CM and VCMT
*                     10 us after the release
*   cm_vcmt_mv        output CM - VCMT then
*   t_wake_us         last exit of the output CM from +-10 mV of its final value
*   t_inwake_us       the same for the input CM
*   t_iwake_us        the same for the VDD-port current within +-2 %
*                     (0 where the band is never left after the release)
* Run: signoff sim benches/unit/tia.toml tia_pd --corner ff_hot
.include ../../circuits/pudrx_tia.spice

.subckt tia_standin VBP VBN VKEEP PD VDD VSS
* references, always on: I_ref into unit diodes, and the replica half
IRN  VDD VBN0 18u
XDN  VBN0 VBN0 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
IRP  VBP0 VSS 18u
XDP  VBP0 VBP0 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRF  VDD VREP GR VSS sky130_fd_pr__nfet_03v3_nvt w=100 l=0.65 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
XRK  GR VBN0 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN  VREP GR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XRP  VREP GR VDDTR VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
XRS  VDDTR VBP0 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 m=5 mult=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
CRC  VREP VSS 10p
* ideal line drivers: the reference levels when active, the rails in power-down;
* VKEEP always
EBN  VBNA VSS VBN0 VSS 1
EBP  VBPA VSS VBP0 VSS 1
EKP  VKEEP VSS VREP VSS 1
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
* VKEEP through a 0 V probe, for the current the TIA draws from it
XB   vbp vbn vkeepb pd vdda 0 tia_standin
VKP  vkeepb vkeep 0

VSP  sp1 m dc 0
VSN  sn1 m dc 0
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
save outp outn inp inn vkeep xdut.vddt xdut.vcmt i(vdut) i(vkp)
option method=gear
tran 1n 31u 0 2n
let icm = (v(outp)+v(outn))/2
let incm = (v(inp)+v(inn))/2
let idd = -i(vdut)
let ikp = i(vkp)
* each measure runs once, and signoff voids a run in which one fails
meas tran i_act avg idd from=0.5u to=0.99u > /dev/null
meas tran i_pd avg idd from=11u to=21u > /dev/null
meas tran i_keep avg ikp from=11u to=21u > /dev/null
meas tran vkeep_v find v(vkeep) at=20.9u > /dev/null
meas tran cm_pd_v find icm at=20.9u > /dev/null
meas tran vddt_pd_v find v(xdut.vddt) at=20.9u > /dev/null
meas tran cm_final_v find icm at=31u > /dev/null
meas tran vin_final_v find incm at=31u > /dev/null
meas tran vcmt_final_v find v(xdut.vcmt) at=31u > /dev/null
meas tran idd_final find idd at=31u > /dev/null
let i_act_ma = i_act*1e3
let i_pd_ua = i_pd*1e6
let i_keep_ua = i_keep*1e6
* last exits after the release at 21 us (0 if the band is never left)
let after = time gt 21u
let cm_out = abs(icm - cm_final_v) gt 0.01
let in_out = abs(incm - vin_final_v) gt 0.01
let i_out = abs(idd - idd_final) gt 0.02*idd_final
let t_wake_us = maximum(time*cm_out*after)*1e6 - 21
let t_inwake_us = maximum(time*in_out*after)*1e6 - 21
let t_iwake_us = maximum(time*i_out*after)*1e6 - 21
if t_wake_us < 0
  let t_wake_us = 0
end
if t_inwake_us < 0
  let t_inwake_us = 0
end
if t_iwake_us < 0
  let t_iwake_us = 0
end
let cm_vcmt_mv = (cm_final_v - vcmt_final_v)*1e3
print i_act_ma i_pd_ua i_keep_ua vkeep_v cm_pd_v vddt_pd_v
print vin_final_v cm_final_v vcmt_final_v cm_vcmt_mv t_wake_us t_inwake_us t_iwake_us
.endc
.end
