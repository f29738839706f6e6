# pudrx: 433 MHz mixer-first receiver front end on SKY130

pudrx is a 433 MHz mixer-first receiver front end, a hard macro for a sub-GHz
wireless microcontroller on SKY130: a 50 ohm RF input, differential I and Q baseband
voltages out, and a power-down pin for the gaps between listen windows. A 4-phase,
25% duty passive mixer gives the input match; pseudo-differential TIAs with a source
follower in front of an inverter (Nehal 2018, "Wideband Reconfigurable Blocker Tolerant
Receiver for Cognitive Radio Applications", chapter 4) take the baseband current. A
replica bias with a start-up and a 4-bit trim sets every TIA current. Every block is a
hand-written SPICE subcircuit on the kit's transistors.

```
          VDDLO                          VDDA
 LOI_P ─┐ ┌──────────────┐ LO0..3   ┌────────────── pudrx_core ─────────────────┐
 LOI_N ─┼─┤ pudrx_lobuf  ├─LO0B..3B─┤ pudrx_mixer  BI_P,BI_N   pudrx_tia (I)   ├─ BBI_P,BBI_N
 LOQ_P ─┤ │ AND non-ovl, │─────────►│ 4 CMOS sw. ─────────────► follower+inv x2 │
 LOQ_N ─┘ │ PD gating    │    RF ──►│   │ BQ_P,BQ_N              + CMFB, PD     │
 PD ──────┤              │          │   │                 ▲ VBP, VBN, VCM, VKEEP │
          └──────────────┘          │   │        pudrx_bias: reference, start-  │
 TRIM[3:0] ─► pudrx_trim ◄── I_core ┤   │        up, replica loop, keeper, PD   │
              4 x I_ref ───────────►│   │                 │                     │
                                    └───┼─────────────────┼─────────────────────┘
                                        ▼ BQ_P,BQ_N       ▼ VBP, VBN, VCM, VKEEP
                                    pudrx_tia (Q) ───────────────────────────── BBQ_P,BBQ_N
```

## Results

Every row of the specification (the locked limits, `signoff/pudrx.limits.toml`) and the
project's own rows (`signoff/pudrx.toml`), worst over the four corners (tt 1.80 V 27 C;
ss_cold 1.62 V -40 C; ss_hot 1.62 V 85 C; ff_hot 1.98 V 85 C) and, where the row says
so, over 20 fixed-seed mismatch samples a corner; every receiver bench runs at the trim
code chosen for its corner and sample. Figures from `.ci/run` (which runs `make test`,
`signoff run signoff/pudrx.toml`) with an empty HOME on a clean clone of commit bfadf9a,
8 cores, 23 minutes, ending SIGNOFF OPEN: every failure is on the pending list (the
model's row model_gain, not built). The circuits and benches of this commit are those of
bfadf9a, and `spec/` holds that run's table and values. "On the schematic": no layout
is drawn yet, so the rows the specification judges on the extracted core run on the
schematic with estimated wire loads. `make typ LO=433MHz` on the same clone printed
31.80 dB, -19.26 dB and 7.94 mA + 4.38 mA (7 minutes).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| conv_gain | at least 24 dB | 30.521 dB | ff_hot | met on the schematic |
| nf_dsb | at most 10 dB | 5.9366 dB | ss_hot | met on the schematic |
| blocker_gain_drop | at most 1 dB | 0.74067 dB | ff_hot | met on the schematic |
| tia_iq_trimmed | at most 10 % | 3.478 % | ss_cold sample 5 | met on the schematic |
| wake_time | at most 2 us | 0.74352 us | ss_hot | met on the schematic |
| active_power | at most 30 mW | 22.174 mW | tt | met on the schematic |
| pd_current | at most 10 uA | 1.0375 uA | ff_hot | met on the schematic |
| tia_phase_margin | at least 45 deg | 103.14 deg | ss_cold | met on the schematic |
| bias_startup | at most 2 us | 0.46615 us | ss_cold | met on the schematic |
| model_gain | at most 1 dB | not measured | - | not measured |
| s11 | at most -10 dB | -13.7 dB | ss_hot f_lo=433000000.0 | met on the schematic (stretch) |
| nf_blocker | at most 15 dB | not measured | - | not measured (stretch) |
| bias_state_startup | at most 10 % | 1.5327 % | ff_hot | met on the schematic |
| bias_state_wake | at most 10 % | 1.5327 % | ff_hot | met on the schematic |
| bias_startup_mismatch | at most 2 us | 0.49278 us | ss_cold sample 1 | met on the schematic |
| bias_state_startup_mismatch | at most 10 % | 3.6668 % | ss_cold sample 5 | met on the schematic |
| wake_mismatch | at most 2 us | 0.74371 us | ss_cold sample 1 | met on the schematic |
| bias_state_wake_mismatch | at most 10 % | 3.6668 % | ss_cold sample 5 | met on the schematic |

An earlier run of commit ded993b (the same circuits and benches) gave the same values
to the last digit of `spec/values.csv` and ended SIGNOFF FAIL for one reason only: its
pending list also named the stretch row nf_blocker, under which nothing fails (signoff
asks for such a row to be removed); bfadf9a removed it.

Further figures of that run, at tt / ss_cold / ss_hot / ff_hot: conversion gain 31.80 /
32.70 / 32.24 / 30.52 dB; trim code 8 / 11 / 11 / 4; NF 5.06 / 4.47 / 5.94 / 5.71 dB;
blocker gain drop 0.38 / 0.28 / 0.47 / 0.74 dB; TIA loop margin 105 / 103 / 106 / 108 deg
(common mode 120 / 117 / 123 / 124 deg); wake 0.53 / 0.71 / 0.74 / 0.41 us, with RF
precharged to 0 V 0.76 / 0.96 / 1.00 / 0.61 us and to VDD 0.32 / 0.70 / 0.58 / 0.76 us
(F7); start-up 0.24 / 0.47 / 0.39 / 0.12 us; S11 at 400 / 433 / 470 MHz: tt -19.0 /
-19.3 / -18.2 dB, ss_cold -18.0 / -18.7 / -18.6 dB, ss_hot -15.2 / -13.7 / -15.0 dB,
ff_hot -18.4 / -19.2 / -18.9 dB. At tt the supplies draw 7.94 mA (VDDA, of which 3.76 mA
in each TIA) and 4.38 mA (VDDLO): 22.2 mW; power-down current at ff_hot 1.04 uA.

## Set-up

Two commands, from a clone, on a machine with the tools below:

    make typ LO=433MHz     # the main job: conversion gain, S11 and supply current at tt
    make test              # the tests: the whole sign-off run, as CI runs it

`make test` is `signoff run signoff/pudrx.toml`. It takes about 23 minutes
on 8 cores.

Tools the project needs (signoff, ngspice and the kit are the machine's own; `.ci/run`
installs make and Python from Debian and fails if a tool is missing):
- **`signoff`**, the project's sign-off tool. It judges every row of the specification
  from ngspice runs of the benches at every corner and mismatch sample, and compares the
  locked limits with `../shared/lock` by itself. Its last line decides: only
  **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failure stands on the
  pending list (below); SIGNOFF FAIL and SIGNOFF ERROR fail CI.
- ngspice 45, and the SKY130 kit under `$PDK_ROOT` (sky130A, `libs.tech/combined`
  models).
- Python 3 (standard library only) and GNU make.

## Make targets

| Target | What it does |
|---|---|
| `make typ LO=433MHz` | gain, s11 and power benches at tt with the LO at the given frequency (in MHz, 100 to 1000): conversion gain, S11 and supply currents |
| `make trim CODE=n` | I and Q TIA quiescent current at tt for trim code n (0 to 15) at 1.62, 1.8 and 1.98 V (design review F2) |
| `make corners` | every row at every corner and the fixed-seed mismatch runs (`signoff run ... --only spec`), including start-up and wake with 20 samples at ss_cold (F8) |
| `make test` | the whole sign-off run, as CI runs it |
| `make layout`, `lvs`, `pex`, `model-check`, `datasheet` | not built yet: they say so and exit non-zero |

A bad argument (`LO=fast`, `LO=0MHz`, `CODE=16`) is refused with a message and exit
status 2, and nothing is run. While designing, one bench runs at one corner with
`signoff sim signoff/pudrx.toml BENCH --corner tt`; the block benches have their own
configurations (`signoff/unit_lomix.toml`, `unit_tia.toml`, `unit_bias.toml`, benches in
`benches/unit/`).

## Pending

`signoff/pending` lists every figure not yet met, with its worst figure and reason, and
every part of the specification not built yet; CI prints it. Now it holds:
no figure that misses. Not built yet: the real-number SystemVerilog model with its
bench (rows model_gain, pending, and nf_blocker, a stretch row printed as not measured),
the layout of the core with LVS and extraction, the datasheet, and the planted faults
of design review F4, F6 and F8.

## Design

### Blocks

| Block | File | What it is |
|---|---|---|
| LO buffers | `circuits/pudrx_lobuf.spice` | per phase a NAND3 (two bench clocks and PD_B) and inverter chains to the NMOS gate (LOk) and, one inverter longer, the PMOS gate (LOkB); the final stage's slow rise and fast fall make the 20 to 40 ps gap between phases; standard-threshold devices, PMOS at L = 0.18 um for leakage |
| Mixer | `circuits/pudrx_mixer.spice` | four transmission gates: native NMOS (nfet_03v3_nvt, 240 um, L = 0.5 um: its overdrive is V_LO - V_CM at every corner) and a 50 um lvt PMOS |
| TIA | `circuits/pudrx_tia.spice` | two halves (native follower, 10 units, into an lvt inverter; R_F 5.78 kohm at tt, C_F 29.1 pF MIM, C_BB 51 to 58 pF accumulation MOS), one PMOS rail source feeding both inverters' shared rail VDDT, a resistive CMFB that trims the output CM onto VCM with a steered, fixed tail, and power-down switches (F6) |
| Bias | `circuits/pudrx_bias.spice` | PTAT plus CTAT reference (V_BE/R_C + dV_BE/R_P, sky130 PNPs, res_high_po) with a start-up that senses the PNP branch (F8); the VBN diode (4 units at 4 x I_ref); the replica half at 1:10 and its op-amp loop, which holds VBP where one rail-source unit carries I_ref at the replica's rail voltage (F2); the keeper that holds RF and VKEEP near V_CM in power-down (F7) |
| Trim DAC | `circuits/pudrx_trim.spice` | PMOS binary mirror: IOUT = 4 x I_core x (0.70 + 0.04 x code), legs switched at their gates |
| Core | `circuits/pudrx_core.spice` | the block to be drawn: mixer, I TIA, bias; the I TIA's and the replica's supplies and the I TIA's feedback ends (FBI_P, FBI_N, the loop bench's break) are pins of their own |
| Top | `circuits/pudrx.spice` | core, Q TIA, LO buffers, trim DAC, estimated wire capacitance on the core's ports, and 0 V probes joining the TIAs' and the replica's supplies to VDDA |

Currents are multiples of the unit I_ref = 18 uA: per TIA pair 2 x 50 follower-sink
units, 100 rail-source units, 4 CMFB-tail and 2 level-shifter units, so I_nom = 206 x
18 uA = 3.708 mA per pair; the replica carries 10 units, 180 uA. The trim code is chosen
at 27 C and 1.8 V from the replica current, for each process corner and mismatch sample
(every receiver bench starts with this search, `benches/trim_search.inc`), then held.

### DC stack (design review F1, F5)

One common-mode line V_CM: mixer baseband nodes, TIA inputs and outputs, and the CMFB's
target. With one native NMOS follower and no PMOS follower, V_CM = V_GS(inverter N) +
V_GS(follower), and the rail VDDT floats to V_GS(N) + V_SG(P) at the fixed inverter
current, so the stack closes at 1.62 V and -40 C with the rail source's headroom
VDDA - VDDT above 0.2 V. From the gain bench's operating point (phase 0 held on) in the
run named under Results:

| Corner | V_CM, TIA input / output | VDDT | Follower V_GS | Inverter V_GS (N) / V_SG (P) | R_sw | Rail-source headroom VDDA - VDDT |
|---|---|---|---|---|---|---|
| tt (1.80 V, 27 C) | 0.680 / 0.680 V | 1.197 V | 0.071 V | 0.608 / 0.589 V | 8.15 ohm | 0.603 V |
| ss_cold (1.62 V, -40 C) | 0.848 / 0.849 V | 1.399 V | 0.183 V | 0.666 / 0.733 V | 8.22 ohm | 0.221 V |
| ss_hot (1.62 V, 85 C) | 0.670 / 0.669 V | 1.163 V | 0.061 V | 0.609 / 0.553 V | 11.90 ohm | 0.457 V |
| ff_hot (1.98 V, 85 C) | 0.525 / 0.524 V | 1.010 V | -0.031 V | 0.557 / 0.453 V | 8.40 ohm | 0.970 V |

The native follower's V_GS is near zero, so the inverter's gates sit just below V_CM and
both inverter devices near threshold; the rail source keeps 0.22 V at ss_cold. R_sw is
at most 11.9 ohm (ss_hot) against 15 ohm, and 8.15 ohm at tt against 10 ohm.

### Equations against benches (design review F3)

C_BB is 51 to 58 pF per node, so 4 (R_s + R_sw) C_BB is about 12 ns, five LO periods,
and the baseband nodes average. The plan's equations (`scripts/budget.py`, with A and
R_F from the TIA's unit bench and R_sw from the gain bench) against the benches at tt:

| Quantity | Equations | Bench (tt, 433 MHz) | Difference |
|---|---|---|---|
| Conversion gain | 32.20 dB | 31.80 dB (gain) | 0.40 dB |
| Z_in at the RF pin, with the bench's 0.5 pF pad | 48.2 - j3.2 ohm | 49.7 - j10.9 ohm (s11) | 7.9 ohm |

Inputs: A = 21.6 and R_F = 5.78 kohm (`signoff sim signoff/unit_tia.toml tia_op
--corner tt`: A = 21.59 and Z_in = R_F / (1 + A) = 255.5 ohm, so R_F = 5.77 kohm),
R_sw = 8.15 ohm (gain bench, run above): `python3 scripts/budget.py --a 21.6 --rf 5780
--rsw 8.145`. The equations leave out the switches' own capacitance at the RF node; the
remaining difference is mostly reactance (-7.7 ohm), of the sign such a capacitance
gives. That capacitance was not extracted or simulated on its own.

### Loops

The TIA's differential loop is opened at its feedback pins by a Tian probe in the loop
bench (row tia_phase_margin); the same bench drives the probes in common mode
(`pm_cm_deg`). The replica loop's margin (78.5 to 83.7 deg over the four corners,
`signoff sim signoff/unit_bias.toml bias_loop --corner C`) and the CMFB loop's (loop gain
-0.9 to +3.6 dB, 127 deg or more where it crosses 0 dB, `signoff sim
signoff/unit_tia.toml tia_loop --corner C`) come from the unit benches, which break
those loops inside the blocks and so run on the schematic only.

## Documents

- `docs/design-notes.md`: every design failure met, with its cause and fix.
- `docs/review.md`: the design review's findings F1 to F8, the test or run that covers
  each, and its status; `doc/design_review.rst`: the cases of the second review.
- `spec/table.md`, `spec/values.csv`: written by `signoff run` (the run under Results).
