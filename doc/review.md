# Design review of pudrx: findings and what covers them

The plan's design review ("Design review of the pudrx plan") found eight faults, F1 to
F8. This table names, for each, the test or run of this project that covers it and its
status now. "CI run" means the run whose figures are in the README's results table
(command and commit there); "pending" means the item stands in `signoff/pending` with its
reason. A second review of the plan raised two more cases (`doc/design_review.rst`); the
review of the first cut raised the crossed corners, the blocker under mismatch, the LO
non-overlap, the noise bench's switch resistance and the run time (README: Design).

| Finding | What must show it fixed | Covered here by | Status |
|---|---|---|---|
| F1 follower and inverter stack at 1.62 V, -40 C | DC stack table from operating points; conv_gain, nf_dsb, blocker_gain_drop at ss_cold | one native NMOS follower, no PMOS follower; the rail VDDT set by a current source; the dcstack bench (README: DC stack) at the four corners and the 41 crossings; rows conv_gain, nf_dsb, blocker_gain_drop at every corner; the crossings' rows rail_headroom, tia_swing_up, tia_swing_dn | fixed: rail-source headroom 0.220 V at ss_cold and at least 0.219 V at every crossing; at ss_cold conv_gain 32.11 dB, nf_dsb 4.66 dB, blocker drop 0.19 dB (CI run) |
| F2 follower currents absorbing the supply | tia_iq_trimmed at four corners, 20 samples each; `make trim` at 1.62, 1.8, 1.98 V | every TIA current a mirror of I_ref (follower sinks on VBN, rail source and CMFB tail on VBP); row tia_iq_trimmed (trim bench, 20 samples a corner); `make trim CODE=n` | fixed: tia_iq_trimmed at most 4.30 % over 80 samples (CI run) |
| F3 C_BB too small, the mixer samples | C_BB at least 50 pF; CG and Z_in from the equations within 1 dB and 10 ohm of the gain and s11 benches at tt | C_BB 51 to 58 pF per node; README table of CG and Z_in, equations against benches | open: CG within 0.70 dB, but Z_in 18.7 ohm apart on the extracted core (the equations leave out the RF node's capacitance and the interlocked LO's duty; the model bench measures that duty's effect on R_th, 250.9 against 232.6 ohm at tt, an effective duty of 0.232, but the Z_in equation has not been rewritten with it); pending as f3_zin |
| F4 S11 measured LO-coherent terms | Z_in from phasor differences between 0 and 180 deg; a tone-off run gives an undefined S11 | s11 bench (benches/s11.inc: differences of the RF pin's voltage and current phasors); planted fault f4_s11_tone_off (tests/cases/faults/f4_s11_tone_off.patch: the short run s11short with its tone off; `make s11-check` must fail printing "S11 undefined") | fixed: the fault is caught in the CI run (faults check) |
| F5 CMOS switch at mid-rail, LO budget | R_sw per corner; active_power at tt | R_sw printed by the gain and dcstack benches at every corner and crossing; native NMOS switch; row active_power | fixed: R_sw 8.16 ohm at tt, at most 12.0 ohm over the crossings; active power 23.0 mW at tt (CI run) |
| F6 TIA biased at its trip point in power-down | pd_current at ff_hot; a planted fault removing the TIA's power-down clamps fails pd_current | follower drain switches, gate clamps, holds (pudrx_tia); row pd_current; planted fault f6_tia_pd_switch (the drain switches shorted, in the schematic and the layout script, so the extraction has it too). Removing the gate clamps and holds alone is not caught: the power-down current stays 0.89 uA, since the rail source and the sinks are off (design notes) | fixed: pd_current 2.18 uA at ff_hot; the fault is caught in the CI run (faults check) |
| F7 RF floating in power-down | wake_time after 20 us of power-down from a transient; wake with RF precharged to 0 V and VDD | keeper on VKEEP holds RF and the TIA nodes (pudrx_bias, pudrx_tia); rows wake_time, wake_rf0, wake_rfvdd at every corner, wake_rfvdd at two crossings (signoff/crossings.toml); the RF clamp; the divider and CMFB opened in power-down (design notes) | fixed: wake at most 0.90 us, 1.01 us (RF at 0 V) and 0.88 us (RF at VDD) at the corners (CI run), 1.21 / 1.14 / 1.20 us over the crossings; VKEEP within 20 mV after 600 us of power-down at ff_hot (unit bench bias_pd) |
| F8 reference parking in its low-current state | bias_startup and wake_time at every corner; 20 samples at ss_cold each start; a planted fault removing the start-up device fails bias_startup | start-up that senses the PNP branch (pudrx_bias); rows bias_startup, wake_time, bias_state_startup, bias_state_wake at every corner and their mismatch rows (20 samples at ss_cold); planted fault f8_startup_injector (the injector taken out of the schematic and the layout script; bias_state_startup must fail) | fixed: start-up at most 0.49 us and 0.53 us over the 20 samples; the fault is caught in the CI run (faults check) |
