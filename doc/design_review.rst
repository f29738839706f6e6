=====================================
pudrx design review: cases and status
=====================================

1. Review table
===============

The table holds every case raised against the plan and the design: the plan's design
review (F1 to F8), the second review of the plan, the review of the first cut, the
review of the receiver as signed off and later findings on its benches and datasheet.
Severity is high where a binding row could fail or pass falsely, medium where a figure
or check of the project's own was wrong, and low for cost and process. "CI run" is the
clean-clone ``.ci/run`` of commit 4e37c34, whose figures are in the README's results.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 33 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - The follower and inverter stack needs more than 1.62 V at ss_cold with a PMOS
       follower
     - high
     - One native NMOS follower, no PMOS follower; the rail VDDT set by a current source
     - Rows conv_gain, nf_dsb, blocker_gain_drop at every corner; crossings' rows
       rail_headroom, tia_swing_up, tia_swing_dn (CI run)
   * - F2
     - Follower currents absorb the supply, so the trimmed current fails
     - high
     - Every TIA current a mirror of I_ref; the replica holds the rail source
     - Row tia_iq_trimmed, 20 samples at each corner (CI run); ``make trim``
   * - F3
     - C_BB of 10 pF makes the mixer sample; the equations do not hold
     - high
     - C_BB 51 to 58 pF; Z_in equations for a window below a quarter period with the
       RF node's capacitance (``scripts/budget.py``, measured at tt): 5.3 ohm from the
       s11 bench of the CI run against 10 ohm
     - ``make test-scripts`` (equations' tests); benches rfcap, lowindow
       (``benches/rfnode.toml``) at tt
   * - F4
     - The S11 bench measured LO-coherent terms with the match
     - high
     - Z_in from the 0/180 deg differences of the RF phasors
     - Fault f4_s11_tone_off (``make s11-check`` prints "S11 undefined"), CI run
   * - F5
     - CMOS switch at mid-rail and the LO budget
     - medium
     - Native NMOS switch; R_sw printed per corner
     - Gain and dcstack benches; row active_power (CI run)
   * - F6
     - The TIA halves sit at their trip point in power-down
     - high
     - Follower drain switches, gate clamps, holds
     - Row pd_current; fault f6_tia_pd_switch (CI run)
   * - F7
     - RF floats in power-down and recovers too slowly
     - high
     - Keeper on VKEEP; RF clamp active only while on
     - Rows wake_time, wake_rf0, wake_rfvdd; crossings' wake rows (CI run)
   * - F8
     - The reference parks in its low-current state
     - high
     - Start-up senses the PNP branch and re-arms at release
     - Rows bias_startup, bias_startup_mismatch; fault f8_startup_injector (CI run)
   * - Second review, 1
     - A bias settled in a wrong state passed the start-up and wake rows
     - high
     - Replica current against its nominal at the chosen code
     - Rows bias_state_startup, bias_state_wake and their mismatch rows (CI run)
   * - Second review, 2
     - Only the trim bench set the trim code
     - high
     - Every receiver bench starts with the trim search
     - ``benches/trim_search.inc`` in every receiver bench (CI run)
   * - First cut, crossings
     - Blocker compression at fs, 1.62 V, 85 C (3.10 dB); precharged wake at sf, 1.98 V,
       85 C (3.7 us); LO phases overlapping at ff, 1.98 V, -40 C (-1.5 ps)
     - high
     - Output CM at VDDT/2; RF clamp; LO buffers interlocked
     - ``signoff/crossings.toml`` (CI run); the 41-crossing sweep (README)
   * - First cut, blocker under mismatch
     - The headline row was judged at nominal only
     - medium
     - Five fixed-seed samples at ff_hot
     - Row blocker_gain_drop_mismatch (CI run)
   * - First cut, noise source
     - The noise bench's switch share of R_th was a fixed 40 ohm
     - medium
     - R_sw measured at the corner
     - Row nf_dsb (CI run)
   * - Receiver, CI budget
     - ``.ci/run`` used 290 core-minutes; on two cores it would not finish in 120 minutes
     - low
     - The 180 deg runs of the gain, S11 and model benches start from the mirrored
       state of the 0 deg run; shorter windows where the specification sets none: 197
       core-minutes, 28 % fewer Newton iterations. Not met against 150: the blocker rows
       alone need about 95 core-minutes (README, simulation cost)
     - Pending row ci_budget; ``scripts/run_times.py`` on the CI run
   * - Receiver, model compression
     - The model compressed 2.3 to 2.5 dB later than the transistors
     - medium
     - The inverters as device laws fitted to block runs (their g_m and output
       conductance vary over the swing), the rail VDDT as a node, the CMFB and the RF
       node's floating common mode: B1dB within 0.82 dB of the transistors' at every
       corner (``make b1db`` at f83595d). The mixer's own compression at the slow
       corners is not carried
     - ``make b1db``; row model_b1db at ff_hot and fault cf_mim_unit (CI run)
   * - Receiver, planted faults
     - No fault moved a figure of the model; none was in the layout alone
     - medium
     - Fault cf_mim_unit (C_F's unit, schematic and layout alike); fault
       layout_lo_crossed (two LO lines crossed in the layout script)
     - ``signoff/pudrx.toml`` and ``signoff/core.toml`` faults (CI run)
   * - Receiver, configurations
     - Design aids stood in ``signoff/`` beside what CI signs off
     - low
     - Moved beside their benches (``benches/unit/``, ``benches/sweep.toml``,
       ``layout/blocks.toml``)
     - ``.ci/run`` runs every file in ``signoff/``
   * - S11 reading
     - S11 read before settling (0.4 us against a 0.14 us pole) and with the pin's DC
       in its phasors: 0.46 dB optimistic at ss_hot, 470 MHz
     - medium
     - 1.2 us of settling, DC removed, row s11_settled
     - Rows s11, s11_settled (CI run)
   * - Datasheet
     - S11 said to include the 100 pF; no way to choose a part's trim code from its pins
     - medium
     - S11 stated at the RF pin; code from the VDDA current at code 8
     - ``make trim CODE=8``; ``s11_src_db`` (CI run)
