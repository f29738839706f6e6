* pudrx_tia: pseudo-differential first-order TIA of the pudrx receiver
*
* Two single-ended halves (Nehal 2018, 4.3: native NMOS source follower in
* front of an lvt inverter, R_F || C_F from output to input, C_BB from input to
* VSS). The two inverter PMOS sources share the rail node VDDT, fed by one PMOS
* current source on VBP: VDDT floats to the voltage at which both inverters
* carry the fixed 100 units, so supply, temperature and threshold land on VDDT
* and every TIA current is a fixed multiple of I_ref (review F2). The inverter
* PMOS n-well is on VDD, not VDDT: the body effect raises V_SG most where
* VDD - VDDT is largest (ff_hot), which buys output swing there and costs
* little rail headroom at ss_cold.
*
* The output common mode is set by the halves' own DC self-bias at
* V_CM = V_GS(inverter N) + V_GS(follower), the same identity that makes the
* replica's VCM line. The resistive common-mode feedback (Nehal 2018, 4.3.2:
* large differential-mode, low common-mode impedance at the output) senses the
* output CM with two equal resistors and trims it toward VCM with a small DC
* current through R_F, the one place where the output can differ from the
* input; the current is steered by a PMOS pair from a fixed tail, so the
* VDD-port current does not depend on the correction. Its loop gain is about 1
* (0 to 3.6 dB over the corners): it halves the small residual CM error and
* adds little noise, since only its input devices sit on the TIA inputs.
*
* Ports:
*   INP, INN   in    TIA inputs (mixer baseband nodes), DC at V_CM, C_BB inside
*   OUTP, OUTN out   outputs, CM at VCM; loaded by 1 pF each in the benches
*   FBP, FBN   in    output ends of R_F || C_F; the level above joins them to
*                    OUTP, OUTN (the loop bench opens the loop there)
*   VBP        in    rail-source gate line (one pfet_01v8 w=20 l=1 unit carries
*                    I_ref at it); tied to VDD by the bias in power-down
*   VBN        in    follower-sink gate line (gate of a diode-connected
*                    nfet_01v8 w=4 l=4 unit at I_ref); tied to VSS in power-down
*   VCM        in    common-mode target, the replica's self-biased level (a gate)
*   VKEEP      in    weak keeper line near V_CM, valid in power-down
*   PD         in    CMOS, 1 = power-down
*   VDD, VSS   supply (VDDA of pudrx), 1.62 to 1.98 V
*
* Currents, in units of I_ref = 18 uA: follower sinks 2 x 50, rail source 100
* (1.8 mA into both inverters), CMFB tail 4 and level-shifter sinks 2 x 1:
* VDD-port current 206 units = 3.708 mA, whatever the CMFB steers. Gate loads
* on the bias lines: VBN 102 sink units (about 14 pF), VBP 104 rail-source
* units (about 18 pF).
* Power-down: follower drain switches open, inverter gates clamped to VSS,
* inputs and outputs held at VKEEP; with VBP = VDD and VBN = VSS nothing
* conducts (3 nA at ff_hot). Entering power-down, C_BB and the VDDT decoupling
* discharge into VKEEP (about 25 pC per half at ss_cold with VKEEP = 0.6 V).
*
* Unit devices (the bias block's replica uses one of each, its inverter PMOS
* n-well on its supply as here):
*   follower unit      nfet_03v3_nvt  w=100 l=0.65 nf=10   10 per half
*   inverter N unit    nfet_01v8_lvt  w=30  l=0.25 nf=6    10 per half
*   inverter P unit    pfet_01v8_lvt  w=160 l=0.5  nf=32   10 per half
*   follower-sink unit nfet_01v8      w=4   l=4            50 per half
*   rail-source unit   pfet_01v8      w=20  l=1            100 per pair
*
* Unit benches, bias stand-in (signoff sim signoff/unit_tia.toml tia_op, tia_noise,
* tia_loop, tia_pd --corner C; tt / ss_cold / ss_hot / ff_hot):
*   V_CM 0.66 / 0.83 / 0.65 / 0.51 V, VDDT 1.19 / 1.39 / 1.16 / 1.01 V,
*   VDD - VDDT 0.61 / 0.23 / 0.46 / 0.97 V, half open-loop gain A
*   21.6 / 24.1 / 21.3 / 18.8, Z_in 256 / 252 / 302 / 259 ohm, closed-loop
*   -3 dB 1.57 / 1.30 / 1.30 / 1.97 MHz, DSB NF 5.0 / 5.0 / 5.3 / 5.1 dB,
*   differential loop phase margin 105 / 104 / 106 / 107 deg, CMFB loop gain
*   +1.2 / +3.6 / +1.7 / -0.9 dB, wake of the output CM 0.26 / 0.45 / 0.31 / 0.27 us,
*   power-down current 2 / 8 / 3 / 3 nA.
* The receiver's blocker bench (signoff sim signoff/pudrx.toml blocker --corner C)
* gives a gain drop of 0.38 dB at tt and 0.74 dB at ff_hot with this C_F.

* One half: follower, sink, inverter, C_BB and the power-down devices.
* X input, Y inverter output, G inverter gates, D follower drain.
.subckt pudrx_tia_half X Y VDDT VBN VKEEP PD VDD VSS
* follower: 10 units at 0.9 mA, native so V_GS is -0.05 to 0.17 V and the stack fits 1.62 V (F1)
XF   D X G VSS sky130_fd_pr__nfet_03v3_nvt w=100 l=0.65 nf=10 m=10 mult=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
* drain switch: 70 to 110 mV at 0.9 mA; l=0.35, as l=0.15 leaks 1.7 uA at ff_hot
XSW  D PD VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* follower sink: 50 units on VBN, 0.9 mA; l=4 keeps its flicker noise on G small (l=1: NF +2.1 dB)
XSK  G VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=50 mult=50 ad=1.16 as=1.16 pd=8.58 ps=8.58
* inverter N: 10 units at 0.9 mA, gm/I about 18/V; V_DS = V_CM leaves room for 0.22 V of swing
XN   Y G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25 nf=6 m=10 mult=10 ad=4.35 as=5.8 pd=31.74 ps=42.32
* inverter P: 10 units; l=0.5 for low g_ds (A 16 to 21 at tt), wide for a low V_SG (rail headroom)
XP   Y G VDDT VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=32 m=10 mult=10 ad=23.2 as=24.65 pd=169.28 ps=179.86
* C_BB: accumulation-mode PMOS (n-well at VSS), 51 to 58 pF at V_CM over the corners (F3)
XCBB VSS X VSS VSS sky130_fd_pr__pfet_01v8 w=20 l=20 m=18 mult=18 ad=5.8 as=5.8 pd=40.58 ps=40.58
* power-down: inverter gates clamped to VSS (N off; P source VDDT floats, rail off);
* input and output held at VKEEP through minimum switches (they carry nA of leakage)
XCLG G PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKX  X PD VKEEP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKY  Y PD VKEEP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pudrx_tia_half

* Feedback of one half, from output Y to input X.
.subckt pudrx_tia_fb Y X VSS
* R_F: 5.78 kohm at tt, Z_in = R_F/(1+A) = 257 ohm at A = 21.6; w=1.41 for matching
XRF  Y X VSS sky130_fd_pr__res_high_po w=1.41 l=23.9
* C_F: 16 x 1.82 pF MIM = 29.1 pF: the -6 dBm blocker's 0.9 mA at 21.65 MHz swings each
* output 0.23 V peak (23.6 pF: 0.28 V and a 1.16 dB gain drop at ff_hot); -3 dB 1.6 MHz at tt
XCF  Y X sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16 mult=16
.ends pudrx_tia_fb

* Rail of the pair: PMOS current source from VDD to VDDT, and VDDT's decoupling.
.subckt pudrx_tia_rail VDDT VBP VDD VSS
* rail source: 100 units = 1.8 mA into both inverters; VDD - VDDT >= 0.2 V keeps it saturated
XRS  VDDT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 m=100 mult=100 ad=5.8 as=5.8 pd=40.58 ps=40.58
* VDDT decoupling: 30 pF NMOS in inversion; carries the even-order current of a large
* differential swing (VDDT ripple 5 mV under the blocker)
XCT  VSS VDDT VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 m=10 mult=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends pudrx_tia_rail

* Output common-mode sense: two equal 50 kohm resistors; they load each output
* by 50 kohm against 5.8 kohm of R_F (A -1%).
.subckt pudrx_tia_sense OUTP OUTN CMS VSS
XRCP OUTP CMS VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRCN OUTN CMS VSS sky130_fd_pr__res_high_po w=0.35 l=50
.ends pudrx_tia_sense

* Common-mode correction: CMS and VCM are shifted down by matched native
* followers, then a PMOS pair steers a fixed tail between the inputs (M1P, M1N)
* and a mirror (M2 into KD) whose outputs sink the same current from the inputs.
* At balance the inputs get zero net current; an error leaves a DC current in
* R_F that moves the outputs against it.
.subckt pudrx_tia_cmfb CMS INP INN VCM VBP VBN VDD VSS
* level shifters: native, 1 sink unit each; they move the pair's sources down so the
* tail keeps 0.26 V at ss_cold (unshifted, it had 0.02 V)
XLC  VDD CMS CSS VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.65 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLCK CSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLV  VDD VCM VCS VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.65 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLVK VCS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail: 4 rail-source units on VBP, 72 uA
XMT  TP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 m=4 mult=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* pair: lvt, wide for a low V_SG and gm/I about 12/V; M2 matches M1P plus M1N
XM2  CMN CSS TP TP sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 m=2 mult=2 ad=11.6 as=14.5 pd=82.32 ps=102.9
XM1P INP VCS TP TP sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XM1N INN VCS TP TP sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* mirror: M2's current halved into each input, so the net input current is zero at
* balance whatever the tail carries; lvt w=32 keeps V_GS low (M2 saturated at ff_hot),
* l=4 keeps the flicker noise these add at the inputs small
XKD  CMN CMN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=4 m=2 mult=2 ad=4.64 as=6.96 pd=33.16 ps=49.74
XKP  INP CMN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XKN  INN CMN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
.ends pudrx_tia_cmfb

.subckt pudrx_tia INP INN OUTP OUTN FBP FBN VBP VBN VCM VKEEP PD VDD VSS
* halves: separate instances, so their mismatch draws are independent
XHP  INP OUTP VDDT VBN VKEEP PD VDD VSS pudrx_tia_half
XHN  INN OUTN VDDT VBN VKEEP PD VDD VSS pudrx_tia_half
* feedback from FBP/FBN, which the level above joins to OUTP/OUTN (loop-break pins)
XFP  FBP INP VSS pudrx_tia_fb
XFN  FBN INN VSS pudrx_tia_fb
XRL  VDDT VBP VDD VSS pudrx_tia_rail
XSN  OUTP OUTN CMS VSS pudrx_tia_sense
XCM  CMS INP INN VCM VBP VBN VDD VSS pudrx_tia_cmfb
.ends pudrx_tia
