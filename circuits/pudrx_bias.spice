* pudrx_bias: reference, start-up, replica bias loop and keeper of pudrx.
*
* Ports (in order):
*   ICORE  out  current sink, I_core = V_BE/R_C + dV_BE/R_P, 18 uA at tt 27 C, taken
*               from the trim DAC's diode input (pudrx_trim IIN, about VDD - 1.1 V)
*   IREF   in   4 x I_ref from the trim DAC (pudrx_trim IOUT), into a diode of four
*               follower-sink units that makes VBN; IREF sits 10 to 40 mV above VBN
*   VBP    out  PMOS gate line of the TIA rail sources, referred to VDD: the gate
*               voltage at which one rail-source unit (pfet_01v8 w=20 l=1) carries
*               I_ref with its drain at the replica rail VDDT_R; VDD in power-down
*   VBN    out  NMOS gate line of the TIA follower sinks: gate voltage of one
*               follower-sink unit (nfet_01v8 w=4 l=4) at I_ref; VSS in power-down
*   VKEEP  out  weak line near the TIAs' active input common mode (within 50 mV at
*               the four corners, unit bench bias_op), valid in power-down
*               (keeper, under 1 uA)
*   RF     io   RF node; held at VKEEP through a switch in power-down, open when active;
*               while active, clamped to VSS when it lies more than an lvt threshold
*               above VKEEP (the clamp's series switch opens in power-down)
*   PD     in   CMOS, 1 = power-down
*   VDD    supply (VDDA), 1.62 to 1.98 V
*   VDDR   supply of the replica TIA half alone (joined to VDDA at the top level),
*               so I(VDDR) is the replica current, 10 units = 180 uA nominal
*   VSS    ground
*
* Units: I_u = I_ref = 18 uA nominal. The replica is one TIA half at 1:10 (one unit
* of each device), its follower sunk by 5 VBN units and its rail VDDT_R fed by
* 5 VBP units; its output (vrep, the TIA input common mode's copy) stays inside.
* The bias lines are loaded by two TIAs: VBN 2 x 100 sink units (about 14 pF), VBP
* 2 x 108 rail-source units (about 19 pF). Power-down cuts every branch but the
* keeper.
* Key numbers (unit benches of benches/unit/bias.toml, two pudrx_tia cells as
* loads, at the trimmed code 8 / 11 / 11 / 4 of tt / ss_cold / ss_hot / ff_hot):
* I_core 18.02 / 15.85 / 15.94 / 20.74 uA, drift -1.6/+0.35 % over 1.62..1.98 V and
* -40..85 C; I(VDDR) 182.4 / 178.4 / 179.7 / 177.2 uA, drift -2.0/+0.55 %; bias +
* trim supply 426 / 401 / 404 / 437 uA active, 0.75 uA at tt, 0.42 uA at ss_hot and
* 0.95 uA at ff_hot in power-down (bias_pd, with VKEEP held within 20 mV of the active
* V_CM after 600 us of power-down at ff_hot); replica loop 81 / 84 / 81 / 79 deg (DC loop gain 37 to 46 dB),
* reference loop 71 / 65 / 74 / 75 deg; start-up 0.37 / 0.81 / 0.55 / 0.16 us,
* wake 0.37 / 0.52 / 0.50 / 0.40 us (ss_cold the longest: the TIAs' own start from
* 0 V kicks VBP through the rail sources' C_gd).
* Multiplied devices carry m = mult = k: ngspice's m alone leaves the kit's
* mismatch at one unit's sigma.
.subckt pudrx_bias ICORE IREF VBP VBN VKEEP RF PD VDD VDDR VSS

* ---------------------------------------------------------------- power-down
* local PD_B for the PMOS power-down switches
xpdp pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpdn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- reference
* I = V_BE/R_C + dV_BE/R_P in each branch: the op-amp holds A = B; Q2 is 8 units.
* R_C/R_P = 13.6 cancels V_BE's -1.7 mV/K against the PTAT term and the
* resistor's +0.05 %/K. About 9 uA in each PNP.
* mirror: w=80 l=2, wide so that V_SG leaves the op-amp's output device room
* at ss_cold (rg about 0.4 V there)
xr1 ra rg VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=161 ps=161
xr2 rb rg VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=161 ps=161
xr3 rn rg VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=161 ps=161
* PNPs: Q1 one unit, Q2 eight units (dV_BE = V_T ln 8)
xq1 VSS VSS ra sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2 VSS VSS re sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8 mult=8
* R_C (81 k) on both nodes, R_P (6 k) in series with Q2; res_high_po w=0.69
xrca ra VSS VSS sky130_fd_pr__res_high_po w=0.69 l=166.8
xrcb rb VSS VSS sky130_fd_pr__res_high_po w=0.69 l=166.8
xrp rb re VSS sky130_fd_pr__res_high_po w=0.69 l=12.05
* output copy into an NMOS diode: rn is the gate line of the ICORE sink and of
* both op-amp tails
* long (l=8): the sink's drain follows VDD through the trim diode, the diode's does not
xrnd rn rn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
xrno ICORE rn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
* reference op-amp: 5-transistor OTA, rg = A * (V(rb) - V(ra)). Its PMOS load
* has the mirror's current density, so its output rests where the mirror needs
* it and follows VDD with it: no supply-dependent offset. Tail 9 uA from rn.
xrot rt rn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt pair: inputs sit at V_BE (0.64 to 0.85 V), the tail needs room below.
* Large (80 um2 each): 1 mV of offset moves I_core by 1 % (offset / R_P), and
* the trim range must also cover the spread.
xroa rg ra rt VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xrob ob rb rt VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
* load mirror: 4.5 uA each, the reference mirror's density (w=80 l=2 at 18 uA)
xrlb ob ob VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xrla rg ob VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
* compensation: MOS capacitor on the mirror gate line, about 2.5 pF with the
* mirror gates 5 pF in all: loop phase margin 64 to 75 deg over the corners (the
* load mirror's pole, near 20 MHz, is the next one)
xrcc VDD rg VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=10 ad=8.7 as=8.7 pd=60.6 ps=60.6
* power-down: mirror off, gate lines to their off rails
xrpd1 rg pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrpd2 rn PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- start-up (F8)
* Injects (pulls rg down) while V(ra) is below V_BE of a sense PNP run at a
* small current I_s (0.4 to 1.1 uA): Q1 then carries less than I_s, so the
* core may sit in its low state. In the true state Q1 carries about 9 uA, so
* V(ra) exceeds V(ss) by V_T ln(9 uA / I_s), 50 to 80 mV, and the comparator
* holds the injector off. Off in power-down (no current), re-armed at every
* release (ra starts from 0 V).
xsps ss PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsqs VSS VSS ss sky130_fd_pr__pnp_05v5_W3p40L3p40
* comparator tail (0.4 to 1.1 uA) from a second weak PMOS
xspt sg PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnd sg sg VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsnt st sg VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsna sc ra st VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsns se ss st VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspe se se VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspc sc se VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xscpd sc PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* injector: pulls rg down with a few hundred uA (rg falls in about 20 ns); the
* comparator lets go once ra passes the sense PNP's V_BE, and the loop settles
* without a second injection. The mirror overshoots for some 50 ns (rn up to
* 0.65 V above its final value at tt), which the VBN line must then absorb.
xsinj rg sc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- VBN
* The trim DAC delivers 4 x I_ref into a diode of 4 follower-sink units (the
* TIA's unit, nfet_01v8 w=4 l=4): V(VBN) is the gate voltage of one unit at
* I_ref, with no buffer and so no offset between the diode and the TIA sinks.
* Four times the current charges the 14 pF line four times faster and quarters
* its settling time constant (C/g_m, about 35 ns). The diode sits on the VBN
* side of the power-down switch xnbs/xnbsp, so the switch is outside the line's
* settling path; its 10 to 40 mV of drop only takes a little of IREF's headroom.
* lvt transmission gate: VBN sits at 0.92 to 0.96 V, where a standard device is
* nearly off at VDD = 1.62 V; the PMOS does most of the work there, hence its
* width. In power-down it opens and xnbpd ties the VBN line to VSS.
xnb VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xnbs IREF pdb VBN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xnbsp IREF PD VBN VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.6 ps=64.6
xnbpd VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Pre-charge: while VBN is below the threshold of the small detector xvd (a
* standard NMOS at well under 1 uA, about 0.7 V at ss_cold, 0.2 V below VBN's
* final value at every corner), a weak PMOS holds vk high and the follower xvk
* charges the VBN line from VDD (tens to hundreds of uA); once VBN passes the
* threshold, vk falls and xvk lets go, and the diode and the trim current set
* the last 0.2 V alone. During a supply ramp it lifts VBN before the reference
* is up. Off in power-down (weak PMOS off, vk at VSS); 0.4 to 1 uA when active.
xvp vk PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvd vk VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvpd vk PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvk VDD vk VBN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- replica (keep equal to the TIA's units)
* One TIA half at 1:10 on VDDR, with the TIA's unit devices and terminals:
* follower unit (nvt w=100 l=0.65 nf=10), inverter N unit (lvt w=30 l=0.25
* nf=6), inverter P unit (lvt w=160 l=0.5 nf=32, n-well on the supply VDDR as
* the TIA's is on VDD), 5 sink units on VBN and 5 rail-source units on VBP;
* output tied to the follower gate. No drain switch on the follower here: with
* VBN at VSS and VBP at VDD nothing flows in power-down.
* The follower's l=0.65 keeps it off the model-bin edge of nfet_03v3_nvt at
* l=0.6, where ngspice's bin choice moved V_GS by about 80 mV.
* BEGIN REPLICA
xpf VDDR vrep pg VSS sky130_fd_pr__nfet_03v3_nvt w=100 l=0.65 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xps pg VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5 mult=5
xpn vrep pg VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xpp vrep pg VDDTR VDDR sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
xpr VDDTR VBP VDDR VDDR sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=5 mult=5
* END REPLICA

* ---------------------------------------------------------------- replica loop
* One rail-source unit (xlp) with its drain held at VDDT_R by a cascode that
* copies the replica's inverter P (same type, finger length and current
* density: w=32 at I_ref against w=160 at 5 I_ref; gate on the same node pg,
* n-well on the supply): V(ld) = V(pg) + V_SG = V(VDDTR) within 5 to 45 mV
* (ff_hot the largest; the TIA rail stays within 0.1 % of 100 units). Its
* current lands in a VBN unit wired as a diode (lx); the op-amp drives VBP until
* V(lx) = V(VBN), i.e. until the rail-source unit carries I_ref.
xlp ld VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xlc lx pg ld VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=6 ad=4.64 as=5.57 pd=34.3 ps=41.2
xlx lx lx VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* op-amp: 5-transistor OTA, VBP = A * (V(lx) - V(VBN)); its load is two pairs of
* rail-source units at 2 x I_core, about the density of the rail sources, so its
* output rests near the VBP that the loop needs and follows VDD with it. The
* pair is standard-threshold: at ss_cold VBP is only 0.36 V, and an lvt pair
* put the tail node at 0.28 V and left xlob at 0.08 V of V_DS (DC loop gain
* 24 dB, rail current 0.9 % low); standard devices put lt at 0.19 V (38 dB).
* Tail 4 x I_core from the reference's rn line, w=4 l=4 units: the rn line's
* capacitance is mostly this tail's gate, and a smaller one lets the reference
* come up with less overshoot at a release. The VBP line (about 36 pF with two
* TIAs) is the loop's dominant pole.
xlot lt rn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xloa la lx lt VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
xlob VBP VBN lt VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
xlla la la VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 m=2 mult=2
xllb VBP la VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 m=2 mult=2
* Slew boost: a current comparator (one rail-source unit on VBP against two
* VBN units in series, about I_ref/2) holds q low while the rail-source units
* carry less than about half of I_ref, i.e. only while VBP is still coming down
* from VDD after a release; the inverter then turns on xbst, which pulls the
* VBP line down with 30 to 70 uA besides the op-amp's tail, until the rail
* units reach about I_ref/2; the op-amp finishes. Weak on purpose: a stronger
* one (w=1 to 2) ended VBP's fall so abruptly that ngspice's trapezoidal
* integration left a 1 to 6 % alternation on I(VDDR) for microseconds. The
* slow inverter (l=4 pull-down) lets go gradually. q is held at VDD in
* power-down; about 9 uA when active (the comparator's sink side).
xbp q VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbn1 q VBN bn VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbn2 bn VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbpd q pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbip qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbin qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbst VBP qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* power-down: VBP to VDD
xlpd VBP pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- keeper (F7)
* A small copy of the TIA's DC stack, V_CM = V_GS(inverter N) + V_GS(follower):
* a native follower over lvt NMOS, closed by the inverter-style loop (kn1 drives
* the follower's gate), so VKEEP tracks V_CM over process and temperature. The
* keeper runs at a lower current density than the TIA; the native's longer
* channel and the six-high lvt stack (each w=0.42 l=0.25, the inverter N's
* length) win back that shortfall: VKEEP against the TIAs' active input CM is
* -0.2 / +19 / -50 / -17 mV at tt / ss_cold / ss_hot / ff_hot (unit bench bias_op;
* the keeper's temperature slope is the steeper one). Currents from long NMOS stacks with
* their gates at VDD (about 0.25 uA each, nearly process independent). Always
* on.
xkf VDD VKEEP kg VSS sky130_fd_pr__nfet_03v3_nvt w=1.2 l=0.9 ad=0.35 as=0.35 pd=2.98 ps=2.98
xks kg VDD VSS pudrx_bias_weak
xkn1 VKEEP kg kn1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkn2 kn1 kg kn2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkn3 kn2 kg kn3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkn4 kn3 kg kn4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkn5 kn4 kg kn5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkn6 kn5 kg VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
* lvt branch load: PMOS mirror from a third weak sink
xkpd kp kp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkpo VKEEP kp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkr kp VDD VSS pudrx_bias_weak
* RF hold switch, on in power-down: lvt, so that it conducts at VKEEP = 0.85 V
* with VDD = 1.62 V (ss_cold); off when active, it only leaks between two nodes
* at V_CM
xkrf RF PD VKEEP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* RF over-voltage clamp: conducts from RF to VSS only while RF lies more than |V_T| of
* an lvt PMOS (0.35 to 0.5 V) above VKEEP, i.e. after RF was driven towards VDD in
* power-down (crossed corners: RF precharged to VDD left it there after release
* with the LO static, and the native switches, which leak about 13 uA each at V_DS = 1.4 V
* and 85 C on the fast-NMOS corners (their L = 0.5 um model bin), carried that into the TIA
* inputs for microseconds). Off at the -6 dBm blocker's 0.1 V at RF; n-well on its source
* (RF), so no body effect raises its threshold. Its drain goes to VSS through xkcs.
xkcl kcs VKEEP RF RF sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* Clamp switch, on while active (gate pdb), open in power-down: there RF sits at VKEEP,
* so the lvt clamp rests at V_SG = 0 and alone drew 0.68 uA from the keeper line at
* ff_hot (the keeper gives about 0.25 uA); through the open switch, 37 pA (unit bench
* bias_pd, 20 us into power-down). Standard threshold for that leak. w=10 l=0.15 nf=2
* (the clamp's fingers), so that it does not limit the clamp: with RF at VDD and VKEEP
* at 0.55 V it drops 51 / 66 / 118 mV at the clamp's 0.45 / 0.83 / 1.3 mA (ss_hot / tt /
* ff_hot; about 100 ohm against the clamp's 1.4 to 3.5 kohm), 1 to 2 % off that current.
* pdb rises within nanoseconds of PD falling: after a power-down with RF at VDD, RF
* reaches 1.0 V 151 ns after the release, against 150 ns with the clamp's drain on VSS
* (wake_rfvdd, sf_198_85_l, extracted core).
xkcs kcs pdb VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
.ends pudrx_bias

* Weak current sink, about 0.25 uA at 0.6 V: twelve nfet_01v8 w=0.42 l=16 in
* series with their gates at VDD (deep triode: the mobility, threshold and
* supply changes nearly cancel over the corners; 0.17 to 0.29 uA).
.subckt pudrx_bias_weak T VDD VSS
xw1 T VDD w1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw2 w1 VDD w2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw3 w2 VDD w3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw4 w3 VDD w4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw5 w4 VDD w5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw6 w5 VDD w6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw7 w6 VDD w7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw8 w7 VDD w8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw9 w8 VDD w9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw10 w9 VDD w10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw11 w10 VDD w11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw12 w11 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends pudrx_bias_weak
