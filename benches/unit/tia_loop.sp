pudrx_tia unit bench: loop gains and phase margins (Tian probe)
* Bias lines from an ideal stand-in: I_ref = 18 uA into a diode-connected
* follower-sink unit (VBN) and a diode-connected rail-source unit (VBP). VKEEP
* is the self-biased level of a 1:10 replica half (the TIA's input common
* mode, which the bias block's keeper tracks); here it only feeds the off hold
* switches. Each input sees R_th = 200 ohm (4 R_s) + 40 ohm (4 R_sw) from a
* differential source whose middle has no DC path and 100 pF to VSS, as the
* mixer's AC-coupled RF port: R_th for the differential mode, nearly open for
* the common mode.
* The TIA is wired here from its own sub-blocks, as in pudrx_tia (halves,
* feedback, rail, output CM sense, the VDDT/2 divider that makes the CMFB
* target VCMT, CMFB), with Tian probes (a series voltage source and a shunt
* current source) cut into each half's output, between the inverter and the
* feedback network, sense and load, and into the CMFB input, between the
* sense resistors' middle CMS and the gate of the CMFB's sense device M2.
* Three loops: differential (half probes in anti-phase), common mode (half
* probes in phase: the halves' own self-bias loop and the CMFB loop
* together), and the CMFB loop alone (its probe only; the halves' own loop
* stays closed inside it). Loop gain
* T = -1/(1 - 1/(2 (I1 V2 - V1 I2) + V1 + I2)), run 1 voltage injection,
* run 2 current injection; PM = 180 deg + phase(T) where abs(T) falls
* through 1 (printed as 180 with fc_mhz = 0 if abs(T) never reaches 1).
* Figures: dm_, cm_ and cmfb_ t_dc_db (loop gain at 1 kHz, the DC loop gain),
* fc_mhz (unity-gain frequency) and pm_deg.
* Run: signoff sim benches/unit/tia.toml tia_loop --corner tt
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

.param t=0 kd=0 kc=0 kf=0
VDDA vdda 0 {vdd}
VDUT vddp 0 {vdd}
VPD  pd 0 0
XB   vbp vbn vkeep vdda 0 tia_standin

CM0  sp1 0 100p
RM0  sp1 0 1g
VSN0 sn1 sp1 0
RSP  sp1 sp2 200
RSN  sn1 sn2 200
RWP  sp2 inp 40
RWN  sn2 inn 40

XHP  inp yp vddt vbn vkeep pd vddp 0 pudrx_tia_half
XHN  inn yn vddt vbn vkeep pd vddp 0 pudrx_tia_half
VIP  yp outp dc 0 ac {(1-t)*(kd+kc)}
IIP  0 yp dc 0 ac {t*(kd+kc)}
VIN  yn outn dc 0 ac {(1-t)*(kc-kd)}
IIN  0 yn dc 0 ac {t*(kc-kd)}
XFP  outp inp 0 pudrx_tia_fb
XFN  outn inn 0 pudrx_tia_fb
XRL  vddt vbp vddp 0 pudrx_tia_rail
XSN  outp outn cms 0 pudrx_tia_sense
VIC  cms cmsg dc 0 ac {(1-t)*kf}
IIC  0 cms dc 0 ac {t*kf}
XDV  vddt vcmt pd vbn vddp 0 pudrx_tia_mid
XCM  cmsg inp inn vcmt vbp vbn vddp 0 pudrx_tia_cmfb
CLP  outp 0 1p
CLN  outn 0 1p

.control
set num_threads=1
op
foreach mode 1 2 3
  if $mode = 1
    alterparam kd=1
    alterparam kc=0
    alterparam kf=0
  end
  if $mode = 2
    alterparam kd=0
    alterparam kc=1
    alterparam kf=0
  end
  if $mode = 3
    alterparam kd=0
    alterparam kc=0
    alterparam kf=1
  end
  alterparam t=0
  reset
  ac dec 40 1k 10g
  if $mode = 3
    let v1 = v(cms)
    let i1 = i(vic)
  else
    let v1 = v(yp)
    let i1 = i(vip)
  end
  set p1 = $curplot
  alterparam t=1
  reset
  ac dec 40 1k 10g
  if $mode = 3
    let v2 = v(cms)
    let i2 = i(vic)
  else
    let v2 = v(yp)
    let i2 = i(vip)
  end
  let tl = -1/(1-1/(2*({$p1}.i1*v2 - {$p1}.v1*i2) + {$p1}.v1 + i2))
  let tmag = mag(tl)
  let tph = cph(tl)*180/pi
  * the same measures run once a loop: each starts from a value no measure can
  * give, so a failed one shows as -1 and never as the last loop's figure
  * (signoff also voids a run in which one of them fails)
  let t_dc = -1
  let t_max = -1
  meas ac t_dc find tmag at=1e3 > /dev/null
  meas ac t_max max tmag > /dev/null
  let t_dc_db = 20*log10(t_dc)
  let fc_mhz = 0
  let pm = 180
  if t_max > 1
    let fc = -1
    let ph_c = -1000
    meas ac fc when tmag=1 fall=1 > /dev/null
    meas ac ph_c find tph at=fc > /dev/null
    let pm = 180 + ph_c
    let fc_mhz = fc/1e6
  end
  if $mode = 1
    let dm_t_dc_db = t_dc_db
    let dm_fc_mhz = fc_mhz
    let dm_pm_deg = pm
    print dm_t_dc_db dm_fc_mhz dm_pm_deg
  end
  if $mode = 2
    let cm_t_dc_db = t_dc_db
    let cm_fc_mhz = fc_mhz
    let cm_pm_deg = pm
    print cm_t_dc_db cm_fc_mhz cm_pm_deg
  end
  if $mode = 3
    let cmfb_t_dc_db = t_dc_db
    let cmfb_fc_mhz = fc_mhz
    let cmfb_pm_deg = pm
    print cmfb_t_dc_db cmfb_fc_mhz cmfb_pm_deg
  end
end
.endc
.end
