# pudrx design notes

Each design failure met while building pudrx: what failed, its cause, and the fix. The
figures name the bench that showed them (`signoff sim CONFIG BENCH --corner C`); unit
benches live in `benches/unit/` with their configurations `signoff/unit_*.toml`.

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
