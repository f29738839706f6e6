# Design review of pudrx: findings and what covers them

The plan's design review ("Design review of the pudrx plan") found eight faults, F1 to
F8. This table names, for each, the test or run of this project that covers it and its
status now. "Run" means a run whose figures are in the README's results table (command
and commit there); "pending" means the item stands in `signoff/pending` with its reason.
A second review of the plan raised two more cases; they are in `doc/design_review.rst`.

| Finding | What must show it fixed | Covered here by | Status |
|---|---|---|---|
| F1 follower and inverter stack at 1.62 V, -40 C | DC stack table from operating points; conv_gain, nf_dsb, blocker_gain_drop at ss_cold | one native NMOS follower, no PMOS follower; the rail VDDT set by a current source (README, design: DC stack, printed by the gain bench); rows conv_gain, nf_dsb, blocker_gain_drop at every corner | met: DC stack closes at all four corners (headroom 0.221 V at ss_cold); conv_gain 32.70 dB, nf_dsb 4.47 dB, blocker_gain_drop 0.28 dB at ss_cold (README: CI run of bfadf9a) |
| F2 follower currents absorbing the supply | tia_iq_trimmed at four corners, 20 samples each; `make trim` at 1.62, 1.8, 1.98 V | every TIA current is a mirror of I_ref (follower sinks on VBN, the pair's rail source on VBP); the rail node VDDT absorbs supply and threshold; row tia_iq_trimmed (trim bench, 20 samples at each corner); `make trim CODE=n` | met: tia_iq_trimmed at most 3.48% over 4 corners x 20 samples; `make trim CODE=8` at tt (code 8 is tt's trimmed code): 3.726 / 3.757 / 3.778 mA at 1.62 / 1.8 / 1.98 V, within -0.8% / +0.6% of the 1.8 V value |
| F3 C_BB too small, the mixer samples | C_BB at least 50 pF; CG and Z_in from the equations within 1 dB and 10 ohm of the gain and s11 benches at tt | C_BB 51 to 58 pF per node (accumulation PMOS, pudrx_tia); README table of CG and Z_in, equations against benches | met at tt: CG 0.40 dB from the equations, Z_in 7.9 ohm (README, design) |
| F4 S11 measured LO-coherent terms | Z_in from phasor differences between 0 and 180 deg; tone-off run gives an undefined S11 | s11 bench (differences of the RF pin's voltage and current phasors); the tone-off case as a planted test | bench built; tone-off case pending |
| F5 CMOS switch at mid-rail, LO budget | R_sw per corner; active_power at tt | R_sw printed by the gain bench at every corner; native NMOS switch halves sized from the overdrive at each corner's V_CM; row active_power | met: R_sw 8.15 to 11.90 ohm over the corners; active power 22.2 mW at tt, 7.9 mW of it from VDDLO |
| F6 TIA biased at its trip point in power-down | pd_current at ff_hot; a planted fault removing the TIA's power-down clamps fails pd_current | follower drain switches, gate clamps, VKEEP holds (pudrx_tia); row pd_current | pd_current 1.04 uA at ff_hot; planted fault pending |
| F7 RF floating in power-down | wake_time after 20 us of power-down from a transient; wake with RF precharged to 0 V and VDD | keeper on VKEEP holds RF and the baseband nodes (pudrx_bias, pudrx_tia); wake bench prints t_wake_rf0_us and t_wake_rfvdd_us | met: wake at most 0.74 us; precharged to 0 V at most 1.00 us, to VDD at most 0.76 us |
| F8 reference parking in its low-current state | bias_startup and wake_time at every corner; 20 samples at ss_cold each start; a planted fault removing the start-up device fails bias_startup | start-up that senses the PNP branch (pudrx_bias); rows bias_startup, wake_time; project rows bias_startup_mismatch, wake_mismatch and the bias_state_* rows (nominal current reached) | start-up at most 0.47 us and wake at most 0.74 us at every corner and in all 20 samples at ss_cold, every sample within 3.7% of its nominal current; planted fault pending |
