# pudrx design notes

Each design failure met while building pudrx: what failed, its cause, and the fix. The
figures name the bench that showed them (`signoff sim CONFIG BENCH --corner C`); unit
benches live in `benches/unit/` with their configurations `benches/unit/*.toml` (bias, lomix, tia).

## System

- **Idle bench clocks made static transients crawl.** The start-up bench took 8 minutes
  for 12 us with the LO held: 228,632 time points, 52 ps apart. Cause: the held clocks
  were still PULSE sources with a 2.3 ns period, and ngspice puts a breakpoint at every
  corner of a pulse even when both levels are equal. Fix: the held clocks get a 1 s
  period (stimulus parameter t_per); the start-up bench now takes 9 s and the wake
  bench 15 s.
- **The noise bench lost its spectrum.** `setplot noise1` failed under signoff ("no such
  plot"), though the spectrum was the current plot after `noise`. Fix: the bench reads
  onoise_spectrum from the current plot.

- **Wake looked slow at ss_cold (7.4 us) under signoff only.** The replica current
  carried a two-step alternation of about 1% from trapezoidal integration after the
  bias's slew booster acted, and under signoff's HSPICE compatibility mode it crossed
  the 2% band for microseconds; a plain ngspice run (another model bin) hid it. Fix: the
  static benches (wake, start-up, power-down, trim) integrate with Gear; wake at ss_cold
  is 0.66 us.
- **Blocker gain drop over the limit at ff_hot.** With C_F = 23.6 pF the -6 dBm blocker
  swung each TIA output 0.28 V peak and the bottom of the swing reached the inverter
  NMOS's triode edge (V_CM 0.52 V at ff_hot): 1.16 dB drop (limit 1 dB), 0.60 dB at tt.
  Fix (first attempt): C_F = 29.1 pF (16 MIM units): 0.74 dB at ff_hot, 0.38 dB at tt. The
  closed-loop bandwidth falls to 1.57 MHz at tt and 1.30 MHz at ss_cold, below the plan's
  1.5 MHz budget at the slow corners (no row of the specification bounds it).

## Crossed corners, run time and the second cut

- **Blocker compression at fs, 1.62 V, 85 C with high resistors (a crossed corner).** The
  review's run gave a 3.10 dB gain drop there (limit 1 dB). Cause: the output common mode
  was tied to the input common mode (no DC flowed in R_F), which the native follower sets
  at V_G + V_GS(F); the inverters' output range is centred near VDDT/2 instead. In this
  kit's fs corner the lvt PMOS threshold is 155 mV lower, so VDDT sat only 0.26 V above
  V_CM and the output could rise 69 mV before its slope fell to 90 % (`dcstack` bench).
  Fix: the CMFB's target is VDDT/2, from a divider on each TIA's own rail, and a DC
  current through R_F puts the outputs there (output CM 0.58 V against an input CM of
  0.72 V at that crossing). Gain drop there 0.80 dB; swing room at least 279 mV above and
  below the output CM at all 41 crossings of the sweep (was 69 mV); the VCM line from the
  replica is gone from the TIA, the bias and the core's ports.
- **The level-shifted CMFB pair starved once its target fell to VDDT/2.** With the native
  shifters in front, the pair's tail sat 62 mV above the TIA input it injects into
  (fs, 1.62 V, 85 C): the pair was in triode and moved the output CM by only 0.1 V of the
  0.23 V needed. Fix: no shifters (the target and the sensed CM are now low enough for the
  lvt pair directly), tail 8 units (144 uA, a correction of up to 72 uA an input): CMFB
  loop gain 6.8 to 10.6 dB, phase margin 79 to 90 deg (unit bench tia_loop), and NF
  +0.3 dB at ss_hot (6.21 dB).
- **Wake with RF precharged to VDD took 3.7 us at sf, 1.98 V, 85 C (a crossed corner).**
  With the LO static every switch is off, and the native NMOS in its L = 0.5 um model bin
  leaks about 13 uA at V_GS = -0.48 V and V_DS = 1.4 V on the fast-NMOS corners at 85 C
  (the L >= 0.6 um bin leaks 2500 times less, but has 1.75 times the on-resistance, and so
  would need 2.2 times the gate area and LO power). RF stayed near VDD for microseconds and
  the leakage into the four TIA inputs moved the output CM. Fix: an lvt PMOS clamp from RF
  to VSS gated by VKEEP (in the bias block's keeper section), which conducts only while RF
  lies a threshold above the keeper level: 0.45 to 0.73 us at all 41 crossings.
- **The VDDT/2 divider drained the keeper in power-down** (unit benches bias_pd, tia_pd).
  With the inverter gates clamped to VSS the inverter PMOS devices join VDDT to the
  outputs, which the hold switches tie to VKEEP; the 200 kohm divider then drew about
  3 uA a TIA from a keeper that supplies 0.25 uA, and after a long power-down VKEEP, RF
  and the TIA nodes sat 0.34 to 0.45 V below the active common mode (F7 asks 0.1 V).
  Fix: a PMOS switch (gate PD) at the divider's top: 4 x 10 um at l = 0.15, since at
  w = 4 um its body effect (n-well on VDD, V_SG = VDDT down to 0.96 V) shifted VCMT by
  1.75 %; at 40 um 0.18 %. VKEEP then held within 2 mV at tt and 37 mV at ss_hot, but
  not at ff_hot (-412 mV): two leaks of lvt devices at V_SG = 0 remained, each larger
  than the keeper's current: the CMFB pair (VCMT fell to VSS, M1P and M1N turned on and
  joined the held inputs to the tail node, whose M2 and mirror leaked 0.45 uA a TIA) and
  the new RF clamp (0.72 uA at ff, 85 C). Fix: the divider opened at its bottom too (an
  NMOS on VBN) with VCMT pulled up in power-down (an NMOS on PD), and the RF clamp in
  series with an NMOS on the bias block's PD_B, so that it acts only while active:
  w = 10 um, about 100 ohm against the clamp's 1.4 to 3.5 kohm; the bottom switch of the
  divider w = 10 um on VBN (0.15 V over threshold at ss_cold), the pull-up minimum size.
  VKEEP then stays within 20 mV of the active V_CM after 600 us of power-down at ff_hot
  (bias_pd), the TIAs draw 17 nA from it (tia_pd, 200 us), and the precharged wake at
  sf, 1.98 V, 85 C is 0.50 us.
- **The noise bench's switch share of R_th was a fixed 40 ohm.** It now measures R_sw at
  the corner first (phase 0 held on) and uses 4 R_sw: 47.7 ohm at ss_hot, NF 6.32 dB there.
- **LO benches too slow for CI.** One gain transient of 1.23 us took 8 minutes at tt on an
  idle machine (16 minutes for the bench). The settling before the 100-cycle window was
  cut from 1 us to 0.5 us, which the settling study shows is enough (README).
- **CI timed out on the blocker bench with the extracted core.** The CI run of 157f87b on
  the next machine ended SIGNOFF FAIL after 86 minutes: the blocker bench (four
  transients of 0.73 us) passed ngspice's 30-minute limit at three of its four corners.
  Cause: at ngspice's default step control each 0.73 us transient of the receiver takes
  about 250,000 Newton iterations (49,000 accepted time points, 15 ps apart: the LO
  buffers' edges set the step; the 115 ps maximum step never binds), 3.2 to 3.6 minutes
  on this machine, and the blocker bench ran 36 of them. Fix: the blocker's window starts
  after 0.25 us instead of 0.5 us, a third less per blocker run: both gains settle alike,
  so their difference needs less settling; the drop read 0.236 / 0.227 dB after 0.5 /
  0.25 us at tt and 0.602 / 0.562 dB at ff_hot, the corner nearest the limit (0.04 dB
  low there, against a margin of 0.4 dB to 1 dB).
  First attempt, withdrawn: a charge tolerance of 1e-13 C (ngspice's default 1e-14) with
  the KLU solver took 41 % fewer iterations, and plain ngspice runs of the gain and s11
  decks at tt moved the gain by -0.006 dB and S11 by 0.05 dB. But signoff runs ngspice
  in its HSPICE-compatible mode ("hs a"), and there `.ci/run` of 1167cc9 on a clean clone gave a blocker
  drop of 0.649 dB at ss_hot where the default tolerances give 0.214 dB, a gain 0.16 dB
  lower at tt and S11 1.6 dB apart at tt (-12.69 against -14.29 dB). That tolerance
  allows a charge error of 100 fC a step on every node, against the about 300 fC that
  the -40 dBm tone moves through the DC block. Also rejected: 1e-12 C (gain
  -0.21 dB at ff_hot), device bypass (differential output -2.3 %), Gear integration
  (40 % more iterations). The LO benches keep the default tolerances and take the KLU
  solver (gain -0.02 dB and S11 +0.05 dB at tt against Sparse 1.3, in signoff's mode;
  over the corners of the two clean-clone runs, 61fa56d with Sparse and f49f137 with KLU,
  the gains moved at most 0.06 dB, the blocker's drop at most 0.02 dB and S11 up to
  0.6 dB, at ss_cold, 433 MHz: the S11 figure carries that much numerical scatter; the
  user time fell from 265 to 258 core-minutes), and the budget stays over the 200
  core-minutes the review aims at (README: Simulation cost).
- **Design review F3's Z_in comparison failed on the extracted core.** The budget
  equations give 47.5 - j3.1 ohm at the RF pin at tt (with the pad), the s11 bench
  55.8 - j19.8 ohm: 18.7 ohm apart against 10 (on the schematic with the first cut's LO
  buffers it was 7.9 ohm). The conversion gain still agrees within 0.70 dB. Cause: the
  equations leave out the RF node's own capacitance and the interlocked buffers' shorter
  conduction window. Both were measured at tt on the extracted core at commit 20026d8
  (`signoff sim benches/rfnode.toml rfcap --corner tt` and `lowindow`): 843 fF on RF with
  every switch off (972 fF with one on) beside the 0.5 pF pad, and a window of 0.2105 of
  the LO period (0.198 to 0.211 by the three measures the bench prints). Fix:
  `scripts/budget.py` now solves the four paths with a window below a quarter period and
  a capacitance at the RF node. The window alone gives 61.9 - j8.0 ohm and the
  capacitance alone 45.9 - j7.0 ohm; both together give 53.6 - j15.5 ohm, 4.8 ohm from
  the bench (2.3 to 4.8 ohm over the window's three measures).
- **The budget's Z_in had R_sw in the wrong place.** R_sh || (R_sw + gamma Z_BB) reads
  47.7 ohm at tt. The four-path solution, and a time-step run of the ideal switched
  circuit in `tests/test_budget.py`, give R_sw + R_sh || gamma Z_BB at a quarter-period
  window and no capacitance, which is 50.3 ohm. Fix: the new equations carry the series
  form. The budget's own line is still printed as written, for comparison.
- **The model bench's duty counts the RF node's capacitance.** Its d = (R_s + R_sw) / R_th
  is 0.232 at tt, but R_th is measured with RF free, where the node's 1.34 pF adds charge
  every cycle and lowers R_th. With d = 0.232 and the measured capacitance the equations
  count the capacitance twice and give 48.6 - j11.2 ohm, 11.2 ohm from the bench. Fix:
  the window is measured with RF held (bench lowindow). With that window and the
  capacitance, the equations reproduce the model bench's R_th (247.0 against 250.9 ohm)
  and K_V (0.889 against 0.886).
- **Smooth bench clocks gave wrong averages.** Tanh-edged clocks with no breakpoints took a
  third fewer time points, but at ngspice's default trtol the averaged differential output
  wandered by +-2.5 % (+-0.2 dB) over microseconds, and the blocker's gain drop at ff_hot
  came out 0.81 or 1.29 dB depending on the settling time; trtol = 14 moved the gain by
  0.6 dB. Cause: with no breakpoints the step control lets the LO edges through with too
  few points, and the charge error of each edge accumulates on the baseband nodes. The
  same run with trtol = 1 or reltol = 1e-4 settled smoothly (to 0.03 dB of each other).
  Fix: back to PULSE clocks, whose breakpoints restart the integration at every edge: the
  averages settle smoothly at the default tolerances, in about the time of the smooth
  clocks (121,000 against 72,000 time points for 2 us, 11.6 against 10.4 minutes).
- **The raw extraction was too slow to simulate.** Magic writes every finger as a device:
  the core's extraction holds 1,735 devices against about 130 in its schematic, and a gain
  transient took 15 times the schematic's time. Fix: the receiver's configurations simulate
  Magic's extraction with each transistor's parallel fingers merged into one device
  (m = mult = the finger count) and every wiring capacitor kept (scripts/pex_merge.py,
  `extracted` key; signoff checks that it matches the schematic and holds Magic's
  capacitance): 133 transistors, 1.5 times the schematic's time. The core's own
  configuration signs off on Magic's netlist as it is.
- **A planted F6 fault that removes the inverter-gate clamps and holds is not caught.** With
  the clamps and holds gone, the power-down current at ff_hot stays at 0.89 uA: the shared
  rail source is off (VBP at VDD) and the sinks are off (VBN at VSS), so nothing can flow
  through the inverters. The device that matters is each follower's drain switch: with it
  shorted the follower conducts from VDD into the gate clamp, 840 uA. The planted fault is
  that one (tests/cases/faults/f6_tia_pd_switch.patch).

## Layout (layout/*.tcl)

- **Mixer: LVS shorts at the first build** (BQ_P with LO1B, BQ_N with LO3B, RF with VNW):
  the baseband and n-well risers all ran up the mixer's left edge, across the LO and RF
  stacks. Fix: BQ_P and BQ_N leave straight up and down from the middle of their plates;
  the left n-well link climbs to metal4 where RF leaves on metal3.
- **Mixer DRC:** a gate-bar via's metal1 0.115 um from the first source strip (m1.2), the
  gate riser's metal2 0.155 um from the wide source plate (m2.3b, 0.28 um next to metal2
  over 3 um wide) and via3 landing pads under the metal3 minimum area. Fix: the via moved
  0.6 um left and 0.4 um up; the landing pads 0.5 um square.
- **Core: the metal5 rails did not connect** (LVS: the mixer's n-wells and the keeper's RF
  line open). A via4 drawn 0.8 um square is smaller than Magic's via4 (0.8 um cut and its
  0.19 um enclosures): Magic wrote no cut. Fix: via4 drawn 1.2 um square. The two metal5
  lines also stood 1.2 um apart (m5.2: 1.6 um).
- **Core: the bias lines' crossings.** With the bias block's pins level with the TIA's, a
  metal3 run into one bias pin touched another net's via stack in the 20 um gap. Fix: the
  bias block sits 12 um higher, so every pin it takes lies above all the TIA's.
- **TIA** (first cut of layout/pudrx_tia.tcl): the follower's second row of drains left
  open (its strip extension started at the array edge); the CMFB pair's n-well apart from
  its tail node (well tie on the wrong side); a resistor line sharing the mirror row's tap
  ring (partial subcell overlap, p+ tap spacing); clamp tap rings abutting at different
  heights; the INN trunk within 1.34 um of C_F (MIM to metal3); wide-metal2 spacing where
  the PMOS gate strips met the follower's source strips; isolated dummy gate pads under
  the metal1 minimum area. Each was moved or tied as its rule asked.
- **Bias** (first cut of layout/pudrx_bias.tcl): the keeper follower wired with gate and
  source exchanged; a ring-to-rail via stack on the line of the vk net (shorted to VSS);
  diffusion more than 15 um from a tap in the large rings (latch-up rules LU.2, LU.3); and
  the wake at ss_cold 0.63 us on the extraction against 0.52 us on the schematic, because
  the start-up comparator's nodes (a few hundred nA) ran 100 um metal3 lines: the start-up
  PMOS moved next to the channel (0.58 us).
- **C_F extracts 4.6 % high.** Magic counts metal4 over metal3 inside each MIM unit (79 fF
  a 30 x 30 um unit, 1.34 pF a half) although the top plate, on the same net as the metal4,
  lies between them. The receiver is simulated with it (the extraction is signoff's); the
  closed-loop bandwidth it costs is about 4 %.

## LO buffers, second cut (pudrx_lobuf, logap bench)

- **LO phases overlapped where the switches conduct (a crossed corner).** The first cut
  made the gap from rise-minus-fall delay skews sized at VDD/2 over the four corners, but
  the native switch starts to conduct far below VDD/2 at hot and fast corners (0.19 V at
  sf, 1.98 V, 85 C and 0.25 V at ff_hot, against V_CM of 0.48 and 0.52 V: its threshold
  is negative there): -10.9 ps at ff_hot, -18.6 ps at sf, 1.98 V, 85 C (logap bench, at
  the level where one switch half conducts 1 mS). The unit bench had hidden it (V_CM from
  a table, no wire loads). Fix: an interlock: phase k+1's final PMOS gate is NAND(x, s),
  s from phase k's own sense inverter on LOk, with a split-gate final stage that breaks
  before it makes; the gap no longer depends on the P/N ratio. lo_gap at least 41 ps at
  the four corners, the 40 crossings and 20 samples at ff_hot; the price: about 100 ps
  at VDD/2 at tt (architecture: 20 to 40 ps), 0.22 dB of conversion gain at tt, VDDLO
  8.6 mW at tt (the 8 mW line was already passed, 8.25 mW, by the old buffers on the
  extracted core), LOk to LOkB alignment 11 to 28 ps (LOkB late; the PMOS half's part is
  in the gap figure), 1.2 uA of buffer leakage in power-down at ff_hot.
- **A diode-connected native copy reads V_CM, not the conduction onset** (its threshold is
  negative, so it sits in triode). Fix: the logap bench holds a copy finger at V_DS = 2 mV
  with a slow transconductor loop and reads the gate voltage at 4.17 uS/um; its first
  high-gain version oscillated with the copy's gate-drain capacitance (levels of -1.16 V):
  a slow integrator.
- **ngspice variables set before a `tran` were lost after it** (they live in another
  plot): 71 measures of the first logap failed. Fix: computed after the transient.
- **A parameter changed for a transient did not take.** The first lowindow run showed
  phase 0's switch on for the whole period: `alterparam` acts only at the next `reset`,
  so the transient still had phase 0 held on from the operating point before it. Fix:
  `reset` before each transient.

## TIA (pudrx_tia)

- **NMOS CMFB pair starved.** An lvt NMOS pair with its drains on the TIA inputs left its
  tail 0.03 to 0.09 V: the lvt V_GS of about 0.57 V is close to V_CM. Fix: a PMOS pair.
- **PMOS CMFB pair dead at ss_cold.** Driven by VCM and the sensed CM directly, the pair's
  sources sat at 1.605 V of 1.62 V. Fix: native level shifters in front of the pair; the
  tail keeps 0.26 V.
- **CM error from fixed balancing sinks.** Fixed VBN-unit sinks balancing the injected
  current left up to 11 mV of CM error (PMOS and NMOS unit currents at different drain
  voltages). Fix: the sinks mirror the pair's dummy side, so the net input current is zero
  at balance by construction.
- **CMFB mirror in triode at ff_hot.** A standard nfet w=8 l=4 mirror needed 0.77 V of
  V_GS there, putting M2 in triode (-12 mV of CM error). Fix: lvt w=32 l=4 mirror.
- **Open-loop gain short with the first P unit.** With the planned pfet_01v8_lvt w=40
  l=0.35 unit, A was 15.5 at tt and 11.6 at ff_hot (target 20, 12). Fix: P unit w=160
  l=0.5 (lower g_ds and V_SG): A 21.6 at tt, 18.8 at ff_hot.
- **Flicker noise of the follower sinks.** With the w=4 l=1 sink unit its flicker noise
  was 35% of the output noise: NF 7.07 dB at tt. Fix: unit w=4 l=4; NF 4.9 dB on the
  unit bench.
- **Blocker compression at ff_hot.** 1.70 dB gain drop: the inverter PMOS entered triode
  at the top of the swing (VDDT - V_CM only 0.36 V). Fix: the P devices' n-well on VDD,
  not on VDDT: the body effect raises V_SG where VDD - VDDT is large, so VDDT at ff_hot
  rose from 0.87 to 1.01 V; the drop is 0.43 dB. The wider P unit restored the ss_cold
  rail headroom from 0.211 to 0.225 V.
- **Follower drain switch leaked.** A pfet l=0.15 leaked 1.74 uA per half at ff_hot in
  power-down. Fix: l=0.35 w=80 (11 pA).
- **Native follower on a model-bin edge.** nfet_03v3_nvt at l=0.6 sits on the boundary of
  two model bins that differ about tenfold in current at V_GS = 0, and ngspice's HSPICE
  compatibility mode (used by signoff) takes one while a plain run takes the other: V_CM
  differed by up to 0.12 V. Fix: l=0.65, inside one bin, in the TIA, the replica and the
  CMFB level shifters.
- **Unit bench pitfalls.** R_th DC-blocked straight to ground put 240 ohm on the common
  mode and understated the CMFB loop gain (fix: the source's middle node floats behind
  100 pF, like the AC-coupled RF port); slow stand-in bias lines hid the TIA's own wake
  (fix: ideal line drivers in the wake unit bench); `nf={param}` on nfet_03v3_nvt gave a
  different current from a literal `nf=10` (fix: literal nf).

## LO buffers and mixer (pudrx_lobuf, pudrx_mixer)

- **Low-threshold NMOS switch could not meet R_sw at ss_cold.** Threshold plus body effect
  take the 0.85 V of gate drive at V_CM = 0.8 V: nfet_01v8_lvt gave 72 ohm per 100 um at
  V_CM 0.77 V (about 790 um, 0.8 pF a phase, for 15 ohm). Fix: native nfet_03v3_nvt,
  240 um (R_sw 7.7 ohm at ss_cold). Its off state at ff_hot is the weakest (9.9 kohm at
  V_CM 0.40 V), which the receiver benches include.
- **Buffer leakage in power-down.** pfet_01v8 at L = 0.15 leaks 32 nA/um at ff_hot: about
  20 uA in all. Fix: L = 0.18 (0.08 nA/um): 0.09 uA.
- **Non-overlap gap spread over corners.** With delay skew alone the gap ran from 23.7 ps
  (ff_hot) to 46.9 ps (ss_hot), outside 20 to 40 ps. Fix: most of the gap comes from the
  final stage's slow-rise/fast-fall edge shape, and the stages before it were sized
  together over the four corners so that their skews cancel: 21.8 to 36.2 ps.
- **Transmission-gate delay in the PMOS-gate path** made LOkB edges 62 to 67 ps and the
  alignment lopsided. Fix: three small inverters.
- **Plain ngspice disagreed with signoff by up to 25 ps.** The kit's spinit
  (ngbehavior=hsa) was missing from the scratch runs; in that mode a nfet_03v3_nvt wider
  than 101 um per instance fails its bins. Fix: the kit's spinit beside scratch decks;
  the native switch as three instances' worth (m=3).

## Bias and trim (pudrx_bias, pudrx_trim)

- **I_core moved 1% with supply.** A symmetrical op-amp's output stage saw its V_DS follow
  VDD, giving a supply-dependent offset. Fix: a 5-transistor op-amp whose load has the
  mirror's current density: now 0.1%.
- **ICORE sink followed VDD.** Channel-length modulation through the trim DAC's diode gave
  1%. Fix: sink and diode l=8 (0.5% left).
- **Reference op-amp input pair out of room at ss_cold** with diode loads near 1.3 V of
  V_SG. Fix: wider reference mirror and loads.
- **Reference op-amp offset.** lvt w=10 l=0.5 inputs gave about 5 mV sigma, I_core sigma
  3.9%, and one ss_cold sample needed a code beyond 15. Fix: pair w=40 l=2; I_core
  sigma 1.5%.
- **VBN power-down switch nearly off at ss_cold.** A standard NMOS switch let VBN creep and
  wake took 1.14 us. Fix: an lvt transmission gate.
- **VBP slewed late.** Its op-amp tail (36 uA from VBN, which itself rises late) was slow.
  Fix: 72 uA from the reference's own line.
- **Reference loop ringing re-fired the start-up.** After the loads grew, the reference
  loop's margin fell to 45 deg; its ringing re-triggered the start-up (a relaxation
  oscillation) and wake at tt took 2.18 us. Fix: smaller load mirror, larger
  compensation capacitor: 66 to 75 deg.
- **First keeper sat in triode.** A diode-connected native has V_GS near 0. Fix: an
  inverter-style loop built from the TIA's device types; its weak sinks went from 10 to
  12 devices in series when the keeper drew 1.03 uA at ff_hot.
- **Multiplied devices kept one unit's mismatch.** The kit's mismatch sigma reads the
  subcircuit parameter `mult`, which ngspice's `m` does not set, so an `m=50` device
  drew the sigma of one unit. Fix: `m=k mult=k` on every multiplied device.
- **Kit model stop.** nfet and pfet at w=0.42 l=20 end ngspice with a fatal model error
  (Pclm) at ss. Fix: those sizes are avoided.
- **Unit bench error.** RF floated at 0 V while active in the power-down bench, so the
  keeper could not charge 100 pF. Fix: the bench holds RF at VCM while active.
- **VBN too slow with the TIA's sink units.** With the follower-sink unit at w=4 l=4 the
  VBN line carries about 14 pF, and I_ref = 18 uA alone made the wake 1.33 us. A
  unity-gain buffer on VBN was tried and removed: its offset moved 3 to 5 mV over the
  corners (2.5% of TIA current). Fix: the trim DAC delivers 4 x I_ref into a 4-unit VBN
  diode, and a pre-charge lifts VBN to 0.2 to 0.3 V below its final value at release;
  wake 0.35 to 0.47 us.
- **Trim drain switches at four times the current.** Minimum transmission gates at IOUT
  were nearly off at 1.62 V, cold: 1.5% off the trim ratio and -3.1% replica drift. Fix:
  the legs are switched at their gates.
- **VBP slewed too slowly with the real TIA loads (about 36 pF).** Fix: a slew booster
  that acts only while the rail units carry under about I_ref/2; first sized too strong,
  it stopped VBP so abruptly that trapezoidal integration rang for microseconds; w=0.42
  l=1 with a slow inverter keeps the ringing under 0.3%.
- **Reference overshoot at release pushed VBN 0.2 V high** through the trim DAC; the VBP
  op-amp's large tail was most of the reference line's capacitance. Fix: tail w=4 l=4.
- **VBP op-amp out of room at ss_cold** with an lvt pair (0.08 V of V_DS, loop gain 24 dB,
  rail 0.9% low). Fix: standard-threshold pair: 38 to 46 dB, rail within 0.2%.
- **Keeper off-centre after the follower moved to l=0.65** (-61 mV at ff_hot). Fix: six
  devices in its stack and a narrower native (w=1.2).
- **The datasheet gave no way to trim a part.** Its trim note chose the code from the
  replica current, which no pin carries. A part left at code 8 misses the
  trimmed-current row's 10 %: at 27 C and 1.8 V its TIA current lay -8 to -14 % off
  nominal at ss and +11 to +18 % at ff over eight fixed-seed samples each, and choosing
  the code nearest to the typical part's VDDA current at code 8 (PD low, LO static) kept
  it within 3.2 % over tt, ss, ff and 20 samples. Those figures were found before this
  fix and were not rerun for it. Fix: the note gives that procedure, against the typical
  part's 8.01 mA (`make trim CODE=8` at c8e977d, which now prints the VDDA current).

## Model (model/pudrx.sv, scripts/model.py, the model bench)

- **The plan's equations put the gain 1.15 dB above the transistors at ss_cold.** With A,
  R_F and R_sw of the extracted core (dcstack bench), 20 log10(3.6 Z_T / R_th) gave 32.27,
  33.26, 32.58 and 31.00 dB at tt, ss_cold, ss_hot and ff_hot against the gain bench's
  31.57, 32.11, 31.63 and 30.49 dB: 0.70, 1.15, 0.95 and 0.51 dB, over the model row's
  1 dB at ss_cold. Cause: the equations take each switch on for a quarter period; the
  interlocked LO buffers leave it on for less, and the RF node's capacitance shares charge
  between the phases. Fix: the model bench measures the mixer itself, with the LO running
  and the four baseband nodes held at their V_CM: a differential offset on BI_P / BI_N
  gives R_th (250.9 ohm at tt against 4 (R_s + R_sw) = 232.6 ohm: effective duty 0.232) and
  the -40 dBm tone gives K_V = V_th / V_s (0.886 at tt against 0.900). The model's gain is
  then 0.23 to 0.28 dB above the transistors at the four corners. Doubling the held run's
  settling and window (10 + 20 to 30 + 40 LO cycles) moved R_th by 0.2 % and K_V by 0.24 %.
- **A voltage amplifier with one pole misses the TIA above 30 MHz.** The in-place gain
  -v_o / v_x of the TIA half, measured from 10 kHz to 1 GHz, falls as a pole at 4.6 MHz
  but then tends to -1: above about 30 MHz the output follows the input through C_F, since
  the inverter's output conductance (0.94 mS) is far below C_F's admittance there. At the
  blocker's 21.65 MHz the gain is 1.5 at -100 deg where one pole gives 4.6 at -78 deg.
  Fix: the amplifier is its measured two-port: transconductance A0 G_O with a pole f_g
  (0.5 to 0.9 GHz) into the output's conductance G_O and capacitance C_O (1.6 to 2.4 pF),
  all from AC currents into the TIA's inputs and then its outputs (Y_F = -Y_12, and so on).
- **A tanh swing limit compressed far too early.** Fitted to the half-gain point of the
  amplifier's DC transfer, a tanh keeps 74 % of the incremental gain at 0.3 V of output
  excursion where the transistors keep 94 %. Fix: L(u) = u / (1 + |u/V|^P)^(1/P), V and P
  fitted on each side (P 2.3 to 5.3 over the corners).
- **Limiting the drive instead of the output took the blocker's drop to 8 dB.** The first
  two-port model drove the output toward L(-A0 g), which caps the inverter's current at
  G_O V (0.63 mA at tt); a -6 dBm blocker at 21.65 MHz moves the TIA input by about
  70 mV, on which the transconductance carries about 1.7 mA (both estimated from the
  two-port at tt), so the model's gain dropped 8.2 dB at -6 dBm. Fix: the
  transconductance stays linear and the limit acts on the output, as a conductance that
  rises near the rails (G_O N(y), N the inverse of L): 0.06 dB at -6 dBm at tt.
- **The model compressed 2.3 to 2.5 dB late under the blocker.** (The two probes blkprobe and tiablk ran from signoff/pudrx.toml at the commits named; they now sit in benches/compression.toml.) B1dB of the model was
  +1.4 dBm at tt and -1.6 dBm at ff_hot against the transistors' -0.9 and -4.1 dBm, so its
  nf_blocker figure was read where the transistors are past compression. The runs at
  ff_hot, where the transistors compress first:
  - The blocker probe (`signoff sim signoff/pudrx.toml blkprobe --corner ff_hot --at
    blk_dbm=-6,-3 -j 2` at cfdeb57, the -40 dBm tone alone, then the blocker joining it):
    with the blocker at -6 / -3 dBm the I TIA's rail VDDT falls 5.6 / 11.3 mV, the
    outputs' common mode 3.6 / 7.1 mV and VCMT 2.2 / 5.0 mV. Each inverter PMOS's current
    swings between 0.42 and 1.46 / 0.28 and 1.70 mA, about an average that the rail
    source holds (0.894 mA against 0.892 mA before), and the outputs come within 206 / 113
    mV of VDDT and 217 / 133 mV of VSS.
  - The I TIA fed as the model feeds it (bench tiablk: LO held, each input from the
    model's Thevenin equivalent of the mixer, K_V and R_th of ff_hot; `signoff sim
    signoff/pudrx.toml tiablk --corner ff_hot --at blk_dbm=-6,-3` at ac706ef): its gain
    drop is 0.57 / 1.58 dB at -6 / -3 dBm, where the receiver's is 0.57 / 1.47 dB (bench
    b1db and the CI run's blocker bench), so the mixer is not the cause at ff_hot. With
    VDDT held by 1 F (`--at blk_dbm=-3 --at hold_vt=1` at cfdeb57) the drop at -3 dBm is
    1.19 dB: the rail accounts for about a quarter of the compression, the inverters' own
    large-signal currents for the rest.
  - The model under the same blocker swung its outputs about as far as the transistors
    swing theirs, yet dropped 0.23 dB against 0.57 dB at -6 dBm. It kept no rail and no
    common-mode path, held the transconductance linear and limited the output alone, by
    a law fitted to the DC transfer, where the gates barely move; under the blocker the
    gates swing tens of millivolts while the outputs swing hundreds, and the devices' g_m
    and output conductance vary over each cycle.

  Fix: the model's inverter is its two devices, each a law fitted to a block run of the
  devices over gate, output and rail (EKV's forward current times a drain law with its own
  knee); VDDT is a node with the rail source's output conductance and its capacitance, into
  which both halves' PMOS currents flow, and the outputs' room up is VDDT - v_o in the
  PMOS's law; the CMFB's current into the inputs follows the outputs' common mode against
  VDDT/2. Every new parameter comes from `scripts/model.py`'s block runs at the corner.
  At -6 dBm the model now moves VDDT by -6.0 mV and the outputs' common mode by -3.7 mV
  at ff_hot (`make model-check` at d846377), against the transistors' -5.6 and -3.6 mV.
  B1dB of both, `make b1db` at f83595d (transistors from bench b1db, three levels about
  each corner's 1 dB point; the model from `model/params/` of ccfbf7f):
  tt -0.90 / -1.72 dBm (transistors / model), ss_cold +1.03 / +1.34, ss_hot -0.44 /
  -0.31, ff_hot -4.12 / -4.61 dBm: at most 0.82 dB apart (tt), where they were 2.3 to
  2.5 dB apart.
- **The model's first common-mode path held the inputs' common mode at DC.** Each path's
  Thevenin source, R_th to a fixed V_th, also tied the baseband common mode to ground
  through R_th / 4, which the mixer's DC-blocked RF node does not: the TIAs' self-bias
  could not hold the outputs' common mode, and the model's moved several times the
  transistors' under the blocker. Fix: the four sources stand on the RF node's common
  mode v_c behind C_DC (the application's 100 pF DC block), so the baseband common mode
  is held above a few tens of megahertz and free at DC, as in the receiver.
- **A device law fitted to the currents alone compressed too little at the slow corners.**
  With the drain law (1 + lam V_DS) tanh(V_DS / V_K) fitted to the devices' currents over
  +-0.15 V of gate (`make model-params` at d25d11a, then `python3 scripts/model_run.py
  --params model/params/CORNER.txt --tests blocker`), the model's B1dB was -0.75 / +2.55 /
  +0.60 / -3.84 dBm at tt / ss_cold / ss_hot / ff_hot against the transistors' -0.9 /
  +1.0 / -0.4 / -4.1 dBm: 1.5 and 1.0 dB high at the slow corners, and the drop at -6 dBm
  half the transistors' there. The I TIA alone fed as the model feeds it gave 0.39 / 0.70
  dB at -3 / -1 dBm at ss_hot (`signoff sim signoff/pudrx.toml tiablk --corner ss_hot
  --at blk_dbm=-3,-1 --at th_kv=0.908673 --at th_rth=297.9` at ac706ef, K_V and R_th of
  ss_hot) against that model's 0.23 / 0.47 dB. What compresses the gain at these levels
  is how g_m and the output conductance vary over the swing, and a law fitted to the
  current had them vary too little. (At ss_cold the I TIA alone drops 0.53 dB at 0 dBm
  against the receiver's 0.74 dB: there the mixer adds to the compression, which the
  model does not carry.) Fix: a drain law r / (1 + |r|^m)^(1/m), r = V_DS / V_K, with its
  own knee sharpness m, fitted within 0.1 V of the gate's operating point to the current
  and to both its slopes. The I TIA's devices now come from the core's extraction as written;
  they carry the schematic's currents (tt, the device runs of the model bench).
- **Icarus Verilog was too slow for the noise runs.** The blocker sweep took 55 s under
  vvp against 0.5 s under Verilator, and the 2 ms noise record would take over an hour.
  Fix: Verilator (--binary --timing) runs the set; Icarus runs the same sources to the
  same printed figures on the short tests and stays as a cross-check (--sim icarus).
- **Verilator took 105 s to build 70 side-by-side instances.** Fix: the sweeps run as
  power-down-separated segments on five instances: a 30 to 37 s build.
- **The noise figure scattered with the seed.** With a 100 us record nf_db ranged over
  5.1 to 6.7 dB across seeds (1/sqrt(B T)), on the model's first cut. Fix: a 2 ms record:
  standard deviation 0.08 dB over 8 seeds on that cut; on the present model at tt about
  0.1 dB over 5 seeds (nf_db 4.92 to 5.16 dB, nf_blocker_db 4.94 to 5.22 dB).
- **Icarus ended a failed run with exit status 0.** A `case` on a string failed at run
  time with "VVP ERROR"; fix: an if chain, and the runner scans every run's output for
  errors.
- **ngspice's control language in the model bench's decks.** `${name}` is not expanded,
  `if` compares numbers and not strings, a vector made in one analysis is gone after the
  next (the bench keeps such values in `set` variables), and a `foreach` list holding
  "1e+06" stopped the loop: the bench unrolls its runs in Python and writes frequencies
  as 1e6.

## Simulation cost of the LO benches

The runs behind these notes are `signoff sim signoff/pudrx.toml BENCH --corner C` on this
8-core machine with other simulations sharing it (so times are loaded times), and plain
ngspice runs of decks that signoff wrote, started with signoff's own `.spiceinit`
(HSPICE-compatible mode); runs without it are marked as such.

- **The LO buffers set the time step.** With the LO running, 0.1 us of the receiver takes
  6,733 accepted and 1,877 rejected time points and 34,170 Newton iterations at tt, 0.93 ms
  an iteration (73 % of it loading the devices). The LO buffers alone with lumped loads take
  the same 6,732 accepted points: their interlocked chains switch somewhere in every quarter
  period, so the step stays near 14 ps through the whole cycle and never reaches the 115 ps
  maximum. Every rejection is a truncation-error rejection (itl4 at 20 or 40 changed no
  count), and complementary bench clocks without breakpoints of their own changed nothing.
- **Looser step control moved the blocker's drop beyond its scatter (first attempt,
  withdrawn).** The blocker bench at ss_hot: default tolerances 0.2297 dB (574 s); reltol
  3e-4, the converged reference, 0.2151 dB (973 s); trivial changes of the time grid (tmax
  100 ps, tstep 20 ps, 74 ps clock edges) 0.1815, 0.2111 and 0.2273 dB, so the drop's
  numerical scatter is about 0.05 dB. Reltol 2e-3 took 32 % less time but read 0.3092 dB, and
  on the gain bench it moved the conversion gain by -0.26 dB at tt and S11 at tt, 433 MHz by
  1.5 dB. Without signoff's mode (plain ngspice): trtol 14 read 0.468 dB, chgtol 3e-14
  0.422 dB, Gear with chgtol 1e-13 0.248 dB at 17 % fewer iterations, and device bypass gave a
  conversion gain of 23.5 dB against 30.9 dB.
- **The gain and S11 settled 0.5 us for both tone phases (second attempt, kept).** Runs of
  1.5 us with the tone at 0 and 180 deg show the tone's baseband response settling as one
  pole, 107 ns at tt and 85 ns at ff_hot; the settled conversion gain is 31.637 dB at tt and
  30.505 dB at ff_hot, and the gain bench's window read 0.043 and 0.010 dB low. Fix: the
  180 deg run starts from the 0 deg run's final state with each pair of TIA inputs and
  outputs exchanged, which is what half an LO period does to the circuit (benches/preset.inc),
  and reads 20 cycles after 0.05 us. In the CI run of 03773c9 the gain reads 0.017 dB low
  at tt and 0.029 dB low at ff_hot, and the gain bench takes 56 % fewer iterations. The
  gain's window is 20 LO cycles (the specification fixes 100 cycles for the blocker only).
- **The preset run was kicked at its start.** First cut: the Q outputs jumped by -8.5 mV at
  t = 0 and recovered over 0.2 us, with the tone on or off. Two causes. The bench clocks
  started all low, so phase 3 was on in the operating point, and its first turn-off returned
  channel charge it had never drawn (the I path, whose phase 0 switch starts from off, had no
  kick); and the 100 pF DC block held the operating point's charge, some 5 mV off the running
  average of the RF node. Fix: the stimulus' lo_ss starts LOQ_N high, so every switch is off
  in the operating point and phase 0 follows at once, and the DC block's two sides are
  preset too. The I differential of the preset run then stays within 0.2 % of its start.
- **A preset blocker run read the drop low (withdrawn).** The blocker's 180 deg runs were
  started from the 0 deg runs' instantaneous final state half a period on, mirrored, with the
  blocker advanced by 189 deg, for 23 % fewer iterations. The drop read 0.175 / 0.186 /
  0.496 dB at tt / ss_hot / ff_hot against 0.221 / 0.230 / 0.565 dB. Cause: the blocker's
  even-order current moves the rail VDDT on a slow time constant, VDDT is not among the
  preset nodes, and the preset run compresses less. The blocker bench keeps its four runs
  from the operating point.
- **S11 after 0.4 us (since replaced by 1.2 us; Input match, below).** With the 180 deg run preset, S11 after 0.4 / 0.5 us of
  settling at tt, 433 MHz -14.59 / -14.51 dB, 470 MHz -14.10 / -13.96 dB; at ss_hot,
  470 MHz -10.54 / -10.31 dB, against the figure's scatter of 0.6 dB between solvers. The
  tone-off check still holds: the exchanged start leaves under 1 uA of current difference,
  and S11 is defined only above 10 uA (the tone gives about 120 uA).
- **The budget after the three attempts.** `.ci/run` on a clean clone of 03773c9 took 197
  core-minutes of user plus system time and 10.56 million transient Newton iterations, against
  14.75 million for the benches of f269dd7 (28 % fewer). The blocker bench, unchanged, holds
  5.63 million of them. The row ci_budget stays pending (README: Simulation cost).

## Input match (s11 bench)

The runs behind these notes are the design aid `signoff sim benches/s11settle.toml
s11settle --corner C --at f_lo=F` (one 0 deg run from the operating point to 2 us, and a
180 deg run from each window's state exchanged, S11 formed as the s11 bench forms it), at
commit 2dae476, and with `--at s_keepdc=1` (the DC left in the phasor products, as the
bench had it) or `--at s_shift=0.37` (every window 0.37 LO periods later) at 326216c.

- **S11 was read before the input had settled.** The s11 bench read its 0 deg window after
  0.4 us. The tone's baseband response settles as one pole, 0.14 us at ss_hot (the I output
  difference -112.0, -117.2, -118.5, -118.8 and -118.9 mV after 0.4, 0.6, 0.8, 1.2 and 2 us
  at 470 MHz), so 5.8 % of it was still to come there, and S11 moves about 0.08 dB for each
  percent. The settling had been cut from 0.5 to 0.4 us to save CI time, with a check
  against 0.5 us only. Fix: 1.2 us of settling, and the project row s11_settled, which
  holds the I output difference to within 2 % over the 0.4 us before the window. The s11
  bench now costs 5.15 million Newton iterations in CI against 2.08 million, about 42
  core-minutes more in a quiet run.
- **S11 stepped as its window moved.** With the DC in the phasor products, S11 at 470 MHz
  stepped between window starts of 0.9 and 1.0 us and then stayed put to 2 us: -10.11 to
  -9.92 dB at ss_hot and -13.86 to -13.55 dB at tt, while the I output difference moved by
  0.1 %. Windows 0.37 periods later stepped the other way (-10.15 to -10.30 dB at ss_hot).
  Uncommitted variants of the deck showed the same step with the stimulus' breakpoints at
  1 us moved beyond the run and at reltol 1e-4, and the same 180 deg phasors with its preset
  moved by up to 10 uV. The likely cause: v(rf) cos and v(rf) sin carried the RF pin's
  0.67 V of DC, whose integral over whole periods cancels only as far as the window's edges
  are exact. Fix: the window's average comes off v(rf) and i(vrfi) before the products.
  The step then fell to 0.03 dB at ss_hot (-10.11 to -10.08 dB) and 0.02 dB at tt, and the
  shifted windows read within 0.05 dB of the others (-10.13 dB at ss_hot). A variant that
  took the current from the DC block's voltage (C dV/dt) fared worse: its phasor
  differences were dominated by the LO's charge steps on the 100 pF.
- **Settled, with the DC off.** In the CI run of 4e37c34 S11 at the RF pin is worst at
  ss_hot, 470 MHz: -10.08 dB, 0.08 dB inside the stretch limit, where the old bench read
  -10.54 dB and the bench with only its settling lengthened -9.92 dB. Seen from the source
  through the 100 pF it is -9.53 dB there and -9.84 dB at 433 MHz, outside -10 dB. Once
  settled, the figure at ss_hot and at tt, 470 MHz moves by under 0.02 dB from window to
  window, but at 433 MHz at tt, at ss_cold and at ff_hot it scatters by 0.2 to 0.6 dB while
  the outputs wander by up to 0.8 %; s11_settled reads 0.66 % at ss_cold, 433 MHz and
  0.56 % at tt, 433 MHz for that reason, where the pole alone would leave under 0.1 %.
