pudrx_tia unit bench: gain drop at 1 MHz under a 21.65 MHz blocker, from transients
* Bias lines from an ideal stand-in: I_ref = 18 uA into a diode-connected
* follower-sink unit (VBN) and a diode-connected rail-source unit (VBP). VKEEP
* is the self-biased level of a 1:10 replica half (the TIA's input common
* mode, which the bias block's keeper tracks); here it only feeds the off hold
* switches. Each input sees R_th = 200 ohm (4 R_s) + 40 ohm (4 R_sw) from a
* differential source whose middle has no DC path and 100 pF to VSS, as the
* mixer's AC-coupled RF port: R_th for the differential mode, nearly open for
* the common mode.
* A 1 mV peak 1 MHz tone from each Thevenin source (anti-phase) is the wanted
* signal; the blocker is an ideal 0.9 mA peak 21.65 MHz current into each
* input, in anti-phase (the mixer's baseband current for a -6 dBm blocker at
* 21.65 MHz offset). Two transients, without and with the blocker; the 1 MHz
* component of the differential output is taken over the last 20 us, which
* hold whole periods of both tones (20 and 433), so neither leaks into the
* other's bin.
* Figures: gain_ref_db, gain_blk_db (1 MHz gain from the differential source
* voltage to the differential output, without and with the blocker),
* gain_drop_db; with the blocker: blk_out_pk_v (its amplitude at 21.65 MHz at
* each output, half the differential), outp_max_v and outp_min_v (one output's
* excursion), vddt_min_v and vddt_pp_mv (the rail), vddt_room_mv (VDDT minus
* the higher output at its closest: what the inverter P devices keep), and
* cm_shift_mv (the output common mode's mean with the blocker minus without:
* the CMFB holds it at VDDT/2).
* Run: signoff sim benches/unit/tia.toml tia_blocker --corner tt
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

.param ib=0
VDDA vdda 0 {vdd}
VDUT vddp 0 {vdd}
VPD  pd 0 0
XB   vbp vbn vkeep vdda 0 tia_standin

VSP  sp1 m dc 0 sin(0 1m 1e6 0 0 0)
VSN  sn1 m dc 0 sin(0 1m 1e6 0 0 180)
CM0  m 0 100p
RM0  m 0 1g
RSP  sp1 sp2 200
RSN  sn1 sn2 200
RWP  sp2 inp 40
RWN  sn2 inn 40
IBP  0 inp dc 0 sin(0 {ib} 21.65e6 0 0 0)
IBN  0 inn dc 0 sin(0 {ib} 21.65e6 0 0 180)

XDUT inp inn outp outn outp outn vbp vbn vkeep pd vddp 0 pudrx_tia
CLP  outp 0 1p
CLN  outn 0 1p

.control
set num_threads=1
save outp outn xdut.vddt
foreach k 1 2
  if $k = 1
    alterparam ib=0
  else
    alterparam ib=0.9m
  end
  reset
  tran 0.5n 22u 0 0.5n
  linearize outp outn xdut.vddt
  let vd = v(outp) - v(outn)
  let vc = (v(outp) + v(outn))/2
  let n0 = 4000
  let n1 = length(vd) - 1
  let tw = time[n0,n1]
  let vw = vd[n0,n1]
  let vcw = vc[n0,n1]
  let ci = mean(vw*cos(2*pi*1e6*tw))
  let si = mean(vw*sin(2*pi*1e6*tw))
  let g1 = 2*sqrt(ci^2 + si^2)/2e-3
  let cb = mean(vw*cos(2*pi*21.65e6*tw))
  let sb = mean(vw*sin(2*pi*21.65e6*tw))
  let vb = sqrt(cb^2 + sb^2)
  let vop = v(outp)
  let von = v(outn)
  let vpw = vop[n0,n1]
  let vnw = von[n0,n1]
  let vdt = v(xdut.vddt)
  let vdtw = vdt[n0,n1]
  if $k = 1
    let gain_ref_db = 20*log10(g1)
    print gain_ref_db
    set gref = "$&gain_ref_db"
    let cm_ref = mean(vcw)
    set cmref = "$&cm_ref"
  else
    let gain_blk_db = 20*log10(g1)
    let gain_drop_db = $gref - gain_blk_db
    let blk_out_pk_v = vb
    let outp_max_v = maximum(vpw)
    let outp_min_v = minimum(vpw)
    let vddt_min_v = minimum(vdtw)
    let vddt_pp_mv = 1e3*(maximum(vdtw) - minimum(vdtw))
    let vddt_room_mv = 1e3*minimum(vdtw - max(vpw, vnw))
    let cm_shift_mv = 1e3*(mean(vcw) - $cmref)
    print gain_blk_db gain_drop_db blk_out_pk_v outp_max_v outp_min_v vddt_min_v vddt_pp_mv vddt_room_mv cm_shift_mv
  end
end
.endc
.end
