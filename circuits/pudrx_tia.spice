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
* Two common-mode levels. The input CM (the mixer's baseband nodes) is the halves'
* own DC self-bias, V_in = V_GS(inverter N) + V_GS(follower), which the keeper and
* the replica also track. The output CM is held at VDDT/2, the middle of the
* inverters' output range [pinch-off N, VDDT - pinch-off P] (architecture, DC
* stack), by the resistive common-mode feedback (Nehal 2018, 4.3.2: large
* differential-mode, low common-mode impedance at the output): two equal
* resistors sense the output CM, a divider on VDDT gives the target VCMT, and a
* PMOS pair steers a fixed tail so that a DC current flows in R_F from the input
* to the output (V_out = V_in - I R_F); the VDD-port current does not depend on
* the correction. Tying the output to the input instead left the outputs 69 mV of
* room above them at fs, 1.62 V, 85 C (lvt PMOS 155 mV faster in that corner) and
* the -6 dBm blocker compressed the gain by 3.1 dB there (design notes). The CMFB's
* DC loop gain is 6.8 to 10.6 dB over the corners: at fs, 1.62 V, 85 C it moves
* the outputs 0.14 V of the 0.23 V between V_in and VDDT/2, enough for 0.3 V of
* room either way.

* Ports:
*   INP, INN   in    TIA inputs (mixer baseband nodes), DC at V_CM, C_BB inside
*   OUTP, OUTN out   outputs, CM near VDDT/2; loaded by 1 pF each in the benches
*   FBP, FBN   in    output ends of R_F || C_F; the level above joins them to
*                    OUTP, OUTN (the loop bench opens the loop there)
*   VBP        in    rail-source gate line (one pfet_01v8 w=20 l=1 unit carries
*                    I_ref at it); tied to VDD by the bias in power-down
*   VBN        in    follower-sink gate line (gate of a diode-connected
*                    nfet_01v8 w=4 l=4 unit at I_ref); tied to VSS in power-down
*   VKEEP      in    weak keeper line near V_CM, valid in power-down
*   PD         in    CMOS, 1 = power-down
*   VDD, VSS   supply (VDDA of pudrx), 1.62 to 1.98 V
*
* Currents, in units of I_ref = 18 uA: follower sinks 2 x 50, rail source 100
* (1.8 mA into both inverters), CMFB tail 8: VDD-port current 208 units =
* 3.744 mA, whatever the CMFB steers (the VDDT/2 divider's 5 uA comes out of the
* rail's 100 units). Gate loads on the bias lines: VBN 100 sink units (about
* 14 pF), VBP 108 rail-source units (about 19 pF).
* Power-down: follower drain switches open, inverter gates clamped to VSS,
* inputs and outputs held at VKEEP, VDDT/2 divider open at both ends and VCMT
* lifted to about VDD - V_T (CMFB pair off); with VBP = VDD and VBN = VSS only
* leakage flows (VKEEP loaded by 34 nA at ff_hot, most of it the CMFB tail still
* discharging through M2 into the mirror). Entering power-down, C_BB
* and the VDDT decoupling discharge into VKEEP (about 25 pC per half at ss_cold
* with VKEEP = 0.6 V).
*
* Unit devices (the bias block's replica uses one of each, its inverter PMOS
* n-well on its supply as here):
*   follower unit      nfet_03v3_nvt  w=100 l=0.65 nf=10   10 per half
*   inverter N unit    nfet_01v8_lvt  w=30  l=0.25 nf=6    10 per half
*   inverter P unit    pfet_01v8_lvt  w=160 l=0.5  nf=32   10 per half
*   follower-sink unit nfet_01v8      w=4   l=4            50 per half
*   rail-source unit   pfet_01v8      w=20  l=1            100 per pair
*
* Unit benches, bias stand-in (signoff sim benches/unit/tia.toml tia_op, tia_noise,
* tia_loop, tia_blocker, tia_pd --corner C; tt / ss_cold / ss_hot / ff_hot):
*   V_CM in / out 0.678/0.620, 0.849/0.734, 0.670/0.604, 0.527/0.512 V (output CM
*   +23 / +37 / +25 / +7 mV from VCMT, a DC current of 10 / 18 / 10 / 3 uA in each
*   R_F), VDDT 1.19 / 1.39 / 1.16 / 1.01 V, VDD - VDDT 0.61 / 0.23 / 0.46 / 0.97 V,
*   half open-loop gain A 21.9 / 24.8 / 21.6 / 18.8, Z_in 252 / 245 / 297 / 258 ohm,
*   closed-loop -3 dB 1.57 / 1.28 / 1.29 / 1.97 MHz, DSB NF 5.3 / 5.3 / 5.6 / 5.4 dB
*   (the CMFB 11 to 14 % of the output noise), loop phase margin differential
*   105 / 103 / 106 / 108 deg and common mode 118 / 115 / 118 / 120 deg, CMFB loop
*   8.8 / 10.6 / 9.4 / 6.8 dB at DC with 79 to 90 deg, CMFB tail 0.18 V below VDD at
*   ss_cold on the real bias lines (47 mV over its V_dsat), wake of the output CM
*   0.20 / 0.20 / 0.23 / 0.21 us, power-down current 4.7 / 1.8 / 5.9 / 9.6 nA,
*   current drawn from VKEEP 18 / -6 / 14 / 34 nA (mean of 10 to 20 us after PD).
* The receiver's benches on the extracted core are in the README.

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

* Output common-mode target VCMT = VDDT/2, the middle of the inverters' output range
* [pinch-off N, VDDT - pinch-off P]: two equal 100 kohm resistors, 5 uA of the rail's
* 1.8 mA (0.3 %). In power-down the divider is open at both ends (SD at the top, SB at
* the bottom) and PU lifts VCMT to about VDD - V_T, so that the CMFB pair (lvt PMOS,
* gates on VCMT) is off: with VCMT at VSS, M1P and M1N joined the held inputs to the
* tail, M2 leaked 213 nA from there into KD and KP, KN drew 2 x 112 nA from the inputs,
* 0.45 uA a TIA from VKEEP against the keeper's 0.25 uA (with the bias block's RF
* clamp, VKEEP 412 mV low at ff_hot).
.subckt pudrx_tia_mid VDDT VCMT PD VBN VDD VSS
* SD: in power-down the inverter P devices join VDDT to the outputs, which XKY holds at
* VKEEP, and a closed divider drew 3 uA from VKEEP, 12 times the keeper's 0.25 uA (VKEEP
* 0.37 V low at tt); off there (gate at VDD), on while active (V_SG = VDDT >= 0.96 V).
* 4 x 10 / 0.15, least length: its on-resistance, raised by the body on VDD (V_SB up
* to 1 V), shifts VCMT by 0.18 % at the most (ff, 1.62 V, 85 C, passives low); w=4: 1.75 %
XSD  T PD VDDT VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XRDH T VCMT VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRDL VCMT B VSS sky130_fd_pr__res_high_po w=0.35 l=100
* SB: the divider's bottom switch, on VBN (0.92 to 0.96 V while active, VSS in power-down,
* so no PD inverter is needed): off in power-down, where PU holds VCMT high. Its gate
* drive is only VBN - V_T = 0.15 V (ss_cold) to 0.27 V, so 2 x 5 / 0.15, least length:
* 264 to 299 ohm, which raises VCMT by 0.13 to 0.18 % and about cancels SD's drop (VCMT
* within 0.07 % of VDDT/2 over the corners); w=1 would give 1.3 to 1.8 %
XSB  B VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* PU: source follower from VDD onto VCMT, gate PD: in power-down it holds VCMT near
* VDD - V_T (0.93 V at ss_cold, 1.53 V at ff_hot), above the held inputs, so M1P and M1N
* stay off; off while active (V_GS = -VCMT). Least size: it only charges VCMT's 3 pF of
* pair gates, once, and feeds the open divider's leakage
XPU  VDD PD VCMT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pudrx_tia_mid

* Common-mode correction: a PMOS pair compares the sensed output CM (CMS, on M2) with
* the target VCMT (on M1P and M1N) and steers a fixed tail between the inputs (M1P,
* M1N) and a mirror (M2 into KD) whose outputs sink the same current from the
* inputs. At balance the inputs get zero net current; an output CM above VCMT puts a
* net current into the inputs, which leaves through R_F and pulls the outputs down.
* No level shifters: with the target at VDDT/2 (0.49 to 0.73 V) the pair's tail sits
* 0.12 V or more above the inputs it injects into (fs, 1.62 V, 85 C the least) and
* 0.16 V or more below VDD (sf, 1.62 V, -40 C the least).
.subckt pudrx_tia_cmfb CMS INP INN VCMT VBP VBN VDD VSS
* tail: 8 rail-source units on VBP, 144 uA: the correction reaches +-72 uA an input, twice
* the 35 uA that putting the outputs at VDDT/2 would take at fs, 1.62 V, 85 C
XMT  TP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 m=8 mult=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
* pair: lvt, wide for a low V_SG and gm/I about 16/V; M2 matches M1P plus M1N
XM2  CMN CMS TP TP sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16 m=2 mult=2 ad=23.2 as=24.65 pd=169.28 ps=179.86
XM1P INP VCMT TP TP sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=24.65 pd=169.28 ps=179.86
XM1N INN VCMT TP TP sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=24.65 pd=169.28 ps=179.86
* mirror: M2's current halved into each input, so the net input current is zero at
* balance whatever the tail carries; lvt w=64 (twice the first cut's, for the doubled
* tail) keeps V_GS low (M2 saturated at ff_hot), l=4 keeps the flicker noise these add
* at the inputs small
XKD  CMN CMN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=8 m=2 mult=2 ad=9.28 as=11.6 pd=66.32 ps=82.9
XKP  INP CMN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XKN  INN CMN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
.ends pudrx_tia_cmfb

.subckt pudrx_tia INP INN OUTP OUTN FBP FBN VBP VBN VKEEP PD VDD VSS
* halves: separate instances, so their mismatch draws are independent
XHP  INP OUTP VDDT VBN VKEEP PD VDD VSS pudrx_tia_half
XHN  INN OUTN VDDT VBN VKEEP PD VDD VSS pudrx_tia_half
* feedback from FBP/FBN, which the level above joins to OUTP/OUTN (loop-break pins)
XFP  FBP INP VSS pudrx_tia_fb
XFN  FBN INN VSS pudrx_tia_fb
XRL  VDDT VBP VDD VSS pudrx_tia_rail
XSN  OUTP OUTN CMS VSS pudrx_tia_sense
XDV  VDDT VCMT PD VBN VDD VSS pudrx_tia_mid
XCM  CMS INP INN VCMT VBP VBN VDD VSS pudrx_tia_cmfb
.ends pudrx_tia
