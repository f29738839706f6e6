# pudrx: 433 MHz mixer-first receiver front end on SKY130

pudrx is a 433 MHz mixer-first receiver front end, a hard macro for a sub-GHz
wireless microcontroller on SKY130: a 50 ohm RF input, differential I and Q baseband
voltages out, and a power-down pin for the gaps between listen windows. A 4-phase,
25% duty passive mixer gives the input match; pseudo-differential TIAs with a source
follower in front of an inverter (Nehal 2018, "Wideband Reconfigurable Blocker Tolerant
Receiver for Cognitive Radio Applications", chapter 4) take the baseband current. A
replica bias with a start-up and a 4-bit trim sets every TIA current. Every block is a
hand-written SPICE subcircuit on the kit's transistors; the core (mixer, I TIA, bias)
is drawn in Magic from the kit's device generators and signed off on its extraction. A
real-number SystemVerilog model (`model/pudrx.sv`), its parameters measured on the blocks
at each corner, carries gain, bandwidth, compression and noise; the datasheet is
[`doc/datasheet.md`](doc/datasheet.md).

```
          VDDLO                          VDDA
 LOI_P ─┐ ┌──────────────┐ LO0..3   ┌────────────── pudrx_core (drawn) ──────────┐
 LOI_N ─┼─┤ pudrx_lobuf  ├─LO0B..3B─┤ pudrx_mixer  BI_P,BI_N   pudrx_tia (I)     ├─ BBI_P,BBI_N
 LOQ_P ─┤ │ AND, inter-  │─────────►│ 4 CMOS sw. ─────────────► follower+inv x2  │
 LOQ_N ─┘ │ lock, PD     │    RF ──►│   │ BQ_P,BQ_N              + CMFB, PD      │
 PD ──────┤              │          │   │                 ▲ VBP, VBN, VKEEP     │
          └──────────────┘          │   │        pudrx_bias: reference, start-   │
 TRIM[3:0] ─► pudrx_trim ◄── I_core ┤   │        up, replica loop, keeper, PD,   │
              4 x I_ref ───────────►│   │        RF clamp                        │
                                    └───┼─────────────────┼──────────────────────┘
                                        ▼ BQ_P,BQ_N       ▼ VBP, VBN, VKEEP
                                    pudrx_tia (Q) ───────────────────────────── BBQ_P,BBQ_N
```

## Results

Every row of the specification (the locked limits, `signoff/pudrx.limits.toml`) and the
project's own rows (`signoff/pudrx.toml`), worst over the four corners (tt 1.80 V 27 C;
ss_cold 1.62 V -40 C; ss_hot 1.62 V 85 C; ff_hot 1.98 V 85 C) and, where the row says
so, over fixed-seed mismatch samples; every receiver bench runs at the trim code chosen
for its corner and sample. Figures from `.ci/run` (which runs `make test`) with an empty
HOME on a clean clone of commit 4e37c34, on this project's 8-core machine: 58 minutes and
320 core-minutes of user plus system time (19,036 s user, 165 s system), with the
datasheet's curve runs and four design-aid runs sharing the machine for most of it (a
quiet run would take about 240; Simulation cost, below). Verdicts: SIGNOFF PASS for the
drawn core, SIGNOFF PASS for the crossed corners and SIGNOFF PASS for the receiver; the
planted faults F4, F6 and F8 of the design review, the C_F slip that the model's B1dB row
catches and the LO lines crossed in the core's layout script were all caught. The clone
had no `../shared` beside it, so signoff compared no lock there; `signoff lock` in the
checkout passed. `spec/` holds the receiver run's table and values (written by signoff,
copied from that run). Every figure of the rows that the run of 03773c9 had is the same to
the last digit but S11's, which is now read at the RF pin after 1.2 us of settling
(Simulation cost and settling, below).

The core (mixer, I TIA, bias) simulates from its extraction in every receiver bench; the
Q TIA, the LO buffers and the trim DAC, which are not drawn, from their schematics.
signoff marks a row "on the schematic" wherever any cell of the bench has no extraction,
so every receiver row below reads so.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| conv_gain | at least 24 dB | 30.476 dB | ff_hot | met on the schematic |
| nf_dsb | at most 10 dB | 6.3237 dB | ss_hot | met on the schematic |
| blocker_gain_drop | at most 1 dB | 0.56528 dB | ff_hot | met on the schematic |
| tia_iq_trimmed | at most 10 % | 4.303 % | ss_cold sample 10 | met on the schematic |
| wake_time | at most 2 us | 0.90261 us | ss_hot | met on the schematic |
| active_power | at most 30 mW | 23.017 mW | tt | met on the schematic |
| pd_current | at most 10 uA | 2.1815 uA | ff_hot | met on the schematic |
| tia_phase_margin | at least 45 deg | 102.6 deg | ss_cold | met on the schematic |
| bias_startup | at most 2 us | 0.48859 us | ss_cold | met on the schematic |
| model_gain | at most 1 dB | 0.3029 dB | ss_hot | met on the schematic |
| s11 (at the RF pin, after 1.2 us) | at most -10 dB | -10.081 dB | ss_hot f_lo=470000000.0 | met on the schematic (stretch) |
| nf_blocker | at most 15 dB | 5.898 dB | ss_hot | met on the schematic (stretch) |
| bias_state_startup | at most 10 % | 1.536 % | ff_hot | met on the schematic |
| bias_state_wake | at most 10 % | 1.536 % | ff_hot | met on the schematic |
| bias_startup_mismatch | at most 2 us | 0.52713 us | ss_cold sample 8 | met on the schematic |
| bias_state_startup_mismatch | at most 10 % | 4.1131 % | ss_cold sample 10 | met on the schematic |
| wake_mismatch | at most 2 us | 0.85449 us | ss_cold sample 8 | met on the schematic |
| bias_state_wake_mismatch | at most 10 % | 4.1131 % | ss_cold sample 10 | met on the schematic |
| wake_rf0 | at most 2 us | 1.0082 us | ss_hot | met on the schematic |
| wake_rfvdd | at most 2 us | 0.8789 us | ss_hot | met on the schematic |
| blocker_gain_drop_mismatch | at most 1 dB | 0.56095 dB | ff_hot sample 1 | met on the schematic |
| lo_gap | at least 5 ps | 41.148 ps | ff_hot | met on the schematic |
| lo_gap_mismatch | at least 5 ps | 40.639 ps | ff_hot sample 10 | met on the schematic |
| model_b1db | at least -6 dBm | -4.611 dBm | ff_hot | met on the schematic |
| s11_settled | at most 2 % | 0.6621 % | ss_cold f_lo=433000000.0 | met on the schematic |

Further figures of that run, at tt / ss_cold / ss_hot / ff_hot: conversion gain 31.62 / 32.05 / 31.60 / 30.48 dB;
trim code 8 / 11 / 11 / 4; NF 5.26 / 4.66 / 6.32 / 5.91 dB; blocker gain drop 0.22 / 0.19 / 0.23 / 0.57 dB (ff_hot's five
mismatch samples 0.54 to 0.56 dB); TIA loop margin 105 / 103 / 105 / 107 deg; wake 0.61 / 0.80 / 0.90 / 0.51 us, with RF
precharged to 0 V 0.74 / 0.89 / 1.01 / 0.59 us and to VDD 0.58 / 0.79 / 0.88 / 0.52 us; start-up 0.29 / 0.49 / 0.47 / 0.19 us; LO gap where the
switches conduct 79 / 140 / 113 / 41 ps; S11 at the RF pin after 1.2 us of settling, at 400 / 433 / 470 MHz: tt -14.8 / -14.2 / -13.9 dB;
ss_cold -12.4 / -12.5 / -11.8 dB; ss_hot -10.8 / -10.5 / -10.1 dB; ff_hot -15.9 / -15.4 / -14.9 dB, and seen from the source through the
100 pF (s11_src_db) tt -13.3 / -13.0 / -12.7 dB; ss_cold -11.4 / -11.6 / -11.0 dB; ss_hot -10.2 / -9.8 / -9.5 dB; ff_hot -14.1 / -13.8 / -13.5 dB,
which fails -10 dB at ss_hot at 433 and 470 MHz. At tt the supplies draw
8.01 mA (VDDA, of which 3.79 mA in each TIA) and 4.77 mA (VDDLO): 23.0 mW; power-down current at ff_hot 2.18 uA.
The model's conversion gain 31.82 / 32.34 / 31.90 / 30.71 dB, 0.20 / 0.29 / 0.30 / 0.24 dB above the transistors'
(row model_gain); its noise figure with a 0 dBm blocker 5.03 / 4.20 / 5.90 / 5.89 dB (stretch row nf_blocker); its
B1dB at ff_hot -4.61 dBm (row model_b1db; the real-number model, below).

The drawn core alone (`signoff/core.toml`): DRC (KLayout and Magic), LVS (netgen) and
extraction pass, and the TIA loop's phase margin on Magic's netlist as extracted is
102.6 to 107.4 deg over the four corners (at least 45). The crossed corners
(`signoff/crossings.toml`, below): tia_swing_up 304.7 mV at fs_162_85_h; tia_swing_up 489.8 mV at sf_162_m40_h; tia_swing_dn 320 mV at fs_162_85_h; tia_swing_dn 644.1 mV at sf_162_m40_h; rail_headroom 0.2194 V at ss_162_m40_l; rail_headroom 0.2406 V at sf_162_m40_h; rail_headroom 0.6447 V at fs_162_85_h; wake_time 1.213 us at ff_198_m40_h; wake_rfvdd 0.5084 us at sf_198_85_l; wake_rfvdd 1.198 us at ff_198_m40_h; lo_gap 52.92 ps at ff_198_m40_h.

## Set-up

Two commands, from a clone, on a machine with the tools below:

    make typ LO=433MHz     # the main job: conversion gain, S11 and supply current at tt
    make test              # the tests: the whole sign-off run, as CI runs it

`make typ LO=433MHz` takes about 8 minutes on 3 cores: 498 s of wall time (782 s of user
time) at commit 326216c on this machine with two other simulations running for part of
it, of which about 80 s are the layout, its extraction and signoff's own LVS, and the
rest the gain, s11 and power benches side by side (the s11 bench, with its 1.2 us of
settling, the longest). `make test` draws the core (`make layout`), extracts it (`make
pex-netlist`), runs the measurement scripts' own tests (`make test-scripts`), then
`signoff run` on `signoff/core.toml`, `signoff/crossings.toml` and `signoff/pudrx.toml`;
each run's last line is its verdict. On 8 cores it took 58 minutes and 320 core-minutes
with other runs sharing the machine (Results), and about 240 core-minutes would be
expected quiet; on 2 cores of this speed that is about 120 minutes, the whole of CI's
time. `.ci/run` installs make and Python from Debian, checks that every tool below is on
the machine, prints `signoff/pending` and runs `make test`.

Tools the project needs (all but make and Python are the machine's own; `.ci/run` fails
plainly if one is missing):
- **`signoff`**, the project's sign-off tool. It judges every row of the specification
  from ngspice runs of the benches at every corner and mismatch sample, checks the drawn
  core (DRC with KLayout and Magic, LVS with netgen, extraction with Magic), and compares
  the locked limits with the lock by itself. Its last line decides: only
  **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failure stands on the
  pending list (below); SIGNOFF FAIL and SIGNOFF ERROR fail CI.
- ngspice 45, and the SKY130 kit under `$PDK_ROOT` (sky130A: the `libs.tech/combined`
  models and Magic's device generators).
- Magic 8.3, netgen 1.5 and KLayout 0.30 (layout, LVS, DRC, the layout picture).
- Verilator 5 (the real-number model, built by `scripts/model_run.py`; Icarus Verilog 13
  runs the same sources as a cross-check, `--sim icarus`).
- Python 3 and GNU make; the scripts use the standard library only, but for
  `scripts/datasheet.py`, which plots with matplotlib 3.11 (from PyPI; `.ci/run` installs
  it).

## Make targets

| Target | What it does |
|---|---|
| `make typ LO=433MHz` | gain, s11 and power benches at tt on the extracted core with the LO at the given frequency (in MHz, 100 to 1000): conversion gain, S11 and supply currents |
| `make trim CODE=n` | I and Q TIA quiescent current and the whole VDDA current (PD low, LO static) at tt for trim code n (0 to 15) at 1.62, 1.8 and 1.98 V (design review F2) |
| `make corners` | every row at every corner and the fixed-seed mismatch runs (`signoff run ... --only spec`) |
| `make test` | the whole sign-off run, as CI runs it |
| `make spec` | copies the last run's table and values (written by signoff) into `spec/` |
| `make layout` | the core from `layout/pudrx_core.tcl` in Magic (batch): `build/layout/pudrx_core.gds` |
| `make lvs` | DRC (KLayout, Magic) and LVS (netgen) of the core, through `signoff run signoff/core.toml --only drc,lvs` |
| `make pex-netlist` | Magic's extraction of the core (`signoff extract`) and, from it, the merged netlist that the receiver's benches simulate (`build/pex/pudrx_core.spice`) |
| `make pex` | the extraction and the core's own row (the TIA loop's phase margin) at every corner |
| `make layout-png` | the core's picture, `doc/pudrx_core.png` |
| `make layout-block BLOCK=pudrx_tia` | one drawn block alone (mixer, TIA or bias), for `signoff run layout/blocks.toml --only drc,lvs` |
| `make s11-check` | the short S11 run at tt; fails printing "S11 undefined" where the tone is off (design review F4) |
| `make model-params` | the model's parameters at the four corners from quick transistor runs of the blocks (bench modelparams on the extracted core), written to `model/params/CORNER.txt` (generated, committed) |
| `make model-check` | the model's own runs at the four corners from `model/params/`: 1 MHz IF response, conversion gain, blocker sweep with B1dB, filtering profile, noise figure with and without a 0 dBm blocker; figures and curves in `build/model/CORNER/` |
| `make b1db` | B1dB at the four corners, the transistors' (bench b1db, three levels a corner about the 1 dB point, outside CI) beside the model's sweep from `model/params/`, and their difference |
| `make curves` | the transistor runs behind the datasheet's curves at tt, outside CI (the blocker curve comes from `make b1db`) |
| `make test-scripts` | the measurement scripts' own tests (`tests/`, no simulation; part of `make test`) |
| `make datasheet` | `doc/datasheet.md` and its plots `doc/datasheet/*.png` from the last runs (`spec/`, `make curves`, `make model-check`) |

A bad argument (`LO=fast`, `LO=0MHz`, `CODE=16`, `BLOCK=x`) is refused with a message
and exit status 2, and nothing is run. While designing, one bench runs at one corner with
`signoff sim signoff/pudrx.toml BENCH --corner tt`; the block benches have their own
configurations (`benches/unit/lomix.toml`, `tia.toml`, `bias.toml`, beside their benches in
`benches/unit/`), and `python3 scripts/crossings.py --run BENCH` runs one receiver bench
at the 41 crossed corners (below).

## Pending

`signoff/pending` lists every figure not yet met, with its worst figure and reason, and
every part of the specification not built yet; CI prints it. Now it holds the simulation
budget only (ci_budget: `.ci/run` used 320 core-minutes in a shared run, about 240
quiet, against the 150 aimed at and the 180 that CI's two-core budget allows; Simulation
cost, below). Every row, cell, bench and fault of the specification is built, and design
review F3's Z_in comparison is closed (Equations against benches, below).

## Design

### Blocks

| Block | File | What it is |
|---|---|---|
| LO buffers | `circuits/pudrx_lobuf.spice` | per phase a NAND3 (two bench clocks and PD_B) that arms the phase, and an interlock: phase k+1's final PMOS may turn on only once phase k's NMOS switch gate has fallen (a sense inverter on LOk feeds the NAND that drives it), so the gap between phases where the switches conduct is a sum of delays, not a difference of skews; split-gate final stages for LOk and LOkB; standard-threshold devices, PMOS off in power-down at L = 0.16 to 0.18 um for leakage |
| Mixer | `circuits/pudrx_mixer.spice` | four transmission gates: native NMOS (nfet_03v3_nvt, 240 um, L = 0.5 um: its overdrive is V_LO - V_CM at every corner) and a 50 um lvt PMOS |
| TIA | `circuits/pudrx_tia.spice` | two halves (native follower, 10 units, into an lvt inverter; R_F 5.78 kohm at tt, C_F 29.1 pF MIM, C_BB 51 to 58 pF accumulation MOS), one PMOS rail source feeding both inverters' shared rail VDDT, a resistive CMFB that holds the output CM at VDDT/2 (a divider on the TIA's own rail) by steering a fixed tail into R_F, and power-down switches (F6) that also open the divider |
| Bias | `circuits/pudrx_bias.spice` | PTAT plus CTAT reference (V_BE/R_C + dV_BE/R_P, sky130 PNPs 1:8, res_high_po) with a start-up that senses the PNP branch (F8); the VBN diode (4 units at 4 x I_ref); the replica half at 1:10 and its op-amp loop, which holds VBP where one rail-source unit carries I_ref at the replica's rail voltage (F2); the keeper that holds RF and VKEEP near the input CM in power-down (F7), and the RF clamp to VSS, active only while the part is on |
| Trim DAC | `circuits/pudrx_trim.spice` | PMOS binary mirror: IOUT = 4 x I_core x (0.70 + 0.04 x code), legs switched at their gates |
| Core | `circuits/pudrx_core.spice` | the drawn block: mixer, I TIA, bias; the I TIA's and the replica's supplies and the I TIA's feedback ends (FBI_P, FBI_N, the loop bench's break) are pins of their own |
| Top | `circuits/pudrx.spice` | core, Q TIA, LO buffers, trim DAC, estimated capacitance of the lines between the core and the undrawn blocks, and 0 V probes joining the TIAs' and the replica's supplies to VDDA |

The Q TIA is the same subcircuit as the I TIA. Only the I path is drawn: in the
receiver's benches the core (mixer, I TIA, bias) simulates from its extraction, and the
Q TIA, the LO buffers and the trim DAC from their schematics.

Currents are multiples of the unit I_ref = 18 uA: per TIA pair 2 x 50 follower-sink
units, 100 rail-source units and 8 CMFB-tail units, so I_nom = 208 x 18 uA = 3.744 mA
per pair; the replica carries 10 units, 180 uA. The trim code is chosen at 27 C and
1.8 V from the replica current, for each process corner and mismatch sample (every
receiver bench starts with this search, `benches/trim_search.inc`), then held.

### DC stack (design review F1, F5)

Two common-mode levels. The input CM (the mixer's baseband nodes and the TIA inputs) is
the halves' own self-bias, V_GS(inverter N) + V_GS(follower): with one native NMOS
follower and no PMOS follower the stack closes at 1.62 V and -40 C. The rail VDDT floats
to V_GS(N) + V_SG(P) at the fixed inverter current, and the output CM is held at VDDT/2,
the middle of the inverters' output range, so that the -6 dBm blocker's swing (about
0.23 V peak at each output) fits above and below it. From the dcstack bench on the
extracted core (operating point with phase 0 held on; the swing room is where the
transimpedance slope falls to 90 %), in the crossed-corner sweep below (the four
corners are crossings of it):

| Corner | trim code | V_CM in / out | VDDT | Follower V_GS | Inverter V_GS (N) / V_SG (P) | R_sw | Rail-source headroom VDDA - VDDT | A | Z_in | Room up / down |
|---|---|---|---|---|---|---|---|---|---|---|
| tt (1.80 V, 27 C) | 8 | 0.682 / 0.622 V | 1.196 V | 0.072 V | 0.610 / 0.586 V | 8.16 ohm | 0.604 V | 22.0 | 250 ohm | 483 / 497 mV |
| ss_cold (1.62 V, -40 C) | 11 | 0.854 / 0.737 V | 1.400 V | 0.185 V | 0.670 / 0.730 V | 8.28 ohm | 0.220 V | 25.0 | 243 ohm | 554 / 640 mV |
| ss_hot (1.62 V, 85 C) | 11 | 0.675 / 0.607 V | 1.164 V | 0.063 V | 0.612 / 0.552 V | 11.95 ohm | 0.456 V | 21.7 | 296 ohm | 426 / 480 mV |
| ff_hot (1.98 V, 85 C) | 4 | 0.524 / 0.513 V | 1.006 V | -0.032 V | 0.556 / 0.451 V | 8.37 ohm | 0.974 V | 18.8 | 258 ohm | 448 / 371 mV |

The native follower's V_GS is near zero, so the inverter's gates sit just below the
input CM and both inverter devices near threshold; the rail source keeps 0.22 V at
ss_cold. R_sw is at most 11.95 ohm (ss_hot) against 15 ohm, and 8.16 ohm at tt against
10 ohm.

### Layout of the core

![The drawn core: mixer (left), I TIA with its two halves mirrored about the core's axis, bias (right)](doc/pudrx_core.png)

`layout/pudrx_core.tcl` draws the core in Magic from the kit's device generators
(Magic's sky130 procedures), placed and wired by the scripts themselves
(`layout/pudrx_mixer.tcl`, `pudrx_tia.tcl`, `pudrx_bias.tcl`, with the few drawing
helpers of `layout/lib.tcl`): 520 x 216 um (112,320 um²). Left to right in signal
order: the mixer, one switch cell (native NMOS beside an lvt PMOS) placed four times,
mirrored about the two axes through the RF node, so the four switches and their LO and
baseband wires are alike by construction; the I TIA, its two halves one procedure drawn
twice, mirrored about the core's axis (every device, R_F, C_F and wire of one half the
mirror image of the other's), the CMFB pair and the mirror as two-finger units in
common-centroid order with a shorted dummy finger at each row end, every row of fingers
in its own guard ring and a p+ ring on VSS around the block; the bias block, whose
replica half faces the TIA with the TIA's unit devices in the TIA's orientation, the
reference PNPs 1:8 in a 5 x 5 common-centroid array with a ring of dummies, R_C and R_P
as side-by-side stripes with dummies outside, the op-amp pairs and loads with a dummy at
each end (the loop load A B B A), every group in its own tap ring. VDDA runs on metal5 along the top with the keeper's RF line, VSS on metal4 along
the bottom; the LO lines enter on metal4 at the left edge. The ports are labelled in the
top cell in the order of `circuits/pudrx_core.spice`. `make layout-png` draws the
picture above (KLayout, `scripts/layout_png.py`).

Signed off in `signoff/core.toml` (the run under Results): DRC with KLayout and Magic,
LVS with netgen against the core's schematic, and Magic's extraction (capacitance
only). The extraction holds 13.96 pF of wiring capacitance: 365 fF on RF, 36 to 37 fF on
each NMOS switch gate line and 14 to 17 fF on each PMOS gate line, 3.46 pF on each of
BI_P and BI_N (C_F's MIM plates with the metal4 above them: Magic counts metal4 over
metal3 inside the MIM area, so C_F reads 4.6 % high) and 0.53 pF on each output.
Magic writes every finger as a device (1,675 transistors); the receiver's
configurations simulate it with each device's parallel fingers merged into one
(`scripts/pex_merge.py`, by `make pex-netlist`: 137 transistors, every wiring capacitor
kept), which costs 1.5 times the schematic's simulation time where the raw netlist cost
15 times. The core's own configuration judges its row on Magic's netlist as written.

### Crossed corners

The specification's ranges allow more than its four corners: each of the processes tt,
ss, ff, fs and sf at 1.62 V and 1.98 V, at -40 C and 85 C, with resistors and
capacitors high (`_h`) and low (`_l`), 40 crossings, and tt at 1.8 V and 27 C. The
short benches that decide the blocks ran once at all 41, outside CI, on the extracted
core (`python3 scripts/crossings.py --run BENCH` for dcstack, logap, startup, wake,
wake_rf0, wake_rfvdd and loop, on the circuits and benches of commit 1167cc9;
the table is `python3 scripts/crossings.py --table`). The four corners are crossings:
tt_180_27_n, ss_162_m40_h (ss_cold), ss_162_85_h (ss_hot), ff_198_85_l (ff_hot).

| crossing | code | V_CM in (V) | V_CM out (V) | VDDA - VDDT (V) | R_sw (ohm) | A | Z_in (ohm) | room up (mV) | room down (mV) | LO gap (ps) | start-up (us) | wake (us) | wake, RF 0 V (us) | wake, RF VDD (us) | loop margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_180_27_n | 8 | 0.682 | 0.622 | 0.604 | 8.2 | 22.0 | 250 | 483 | 497 | 78.8 | 0.29 | 0.61 | 0.74 | 0.58 | 105 |
| tt_162_m40_h | 11 | 0.788 | 0.682 | 0.323 | 7.0 | 24.1 | 255 | 512 | 581 | 113.1 | 0.41 | 0.70 | 0.89 | 0.69 | 103 |
| tt_162_m40_l | 4 | 0.789 | 0.689 | 0.322 | 7.0 | 22.9 | 201 | 524 | 534 | 113.1 | 0.39 | 0.65 | 0.76 | 0.64 | 104 |
| tt_162_85_h | 11 | 0.607 | 0.552 | 0.560 | 10.6 | 20.5 | 314 | 376 | 410 | 89.0 | 0.41 | 0.79 | 0.91 | 0.68 | 106 |
| tt_162_85_l | 4 | 0.608 | 0.557 | 0.559 | 10.6 | 19.4 | 248 | 438 | 397 | 89.0 | 0.40 | 0.72 | 0.81 | 0.69 | 107 |
| tt_198_m40_h | 11 | 0.773 | 0.698 | 0.631 | 5.7 | 24.7 | 249 | 530 | 618 | 68.8 | 0.22 | 0.64 | 0.75 | 0.63 | 103 |
| tt_198_m40_l | 4 | 0.774 | 0.704 | 0.630 | 5.7 | 23.5 | 196 | 534 | 569 | 68.8 | 0.20 | 0.51 | 0.56 | 0.51 | 104 |
| tt_198_85_h | 11 | 0.590 | 0.566 | 0.868 | 9.2 | 21.1 | 306 | 427 | 456 | 56.2 | 0.24 | 0.62 | 0.71 | 0.59 | 105 |
| tt_198_85_l | 4 | 0.590 | 0.568 | 0.868 | 9.2 | 20.0 | 242 | 477 | 427 | 56.3 | 0.24 | 0.55 | 0.63 | 0.51 | 107 |
| ss_162_m40_h | 11 | 0.854 | 0.737 | 0.220 | 8.3 | 25.0 | 243 | 554 | 640 | 139.6 | 0.49 | 0.80 | 0.89 | 0.79 | 103 |
| ss_162_m40_l | 4 | 0.855 | 0.745 | 0.219 | 8.3 | 23.7 | 192 | 535 | 579 | 139.6 | 0.45 | 0.73 | 0.79 | 0.73 | 104 |
| ss_162_85_h | 11 | 0.675 | 0.607 | 0.456 | 12.0 | 21.7 | 296 | 426 | 480 | 112.7 | 0.47 | 0.90 | 1.01 | 0.88 | 105 |
| ss_162_85_l | 4 | 0.676 | 0.613 | 0.455 | 12.0 | 20.5 | 234 | 471 | 445 | 112.8 | 0.45 | 0.83 | 0.91 | 0.81 | 106 |
| ss_198_m40_h | 11 | 0.838 | 0.754 | 0.525 | 6.4 | 25.7 | 237 | 571 | 668 | 82.2 | 0.24 | 0.68 | 0.65 | 0.65 | 103 |
| ss_198_m40_l | 4 | 0.839 | 0.760 | 0.524 | 6.4 | 24.4 | 187 | 540 | 620 | 82.2 | 0.22 | 0.46 | 0.60 | 0.50 | 104 |
| ss_198_85_h | 11 | 0.657 | 0.622 | 0.762 | 10.1 | 22.3 | 289 | 473 | 517 | 71.1 | 0.30 | 0.67 | 0.78 | 0.66 | 105 |
| ss_198_85_l | 4 | 0.658 | 0.625 | 0.762 | 10.1 | 21.0 | 229 | 495 | 475 | 71.2 | 0.27 | 0.62 | 0.68 | 0.59 | 106 |
| ff_162_m40_h | 12 | 0.727 | 0.628 | 0.422 | 6.1 | 23.0 | 267 | 466 | 531 | 85.6 | 0.36 | 0.65 | 0.82 | 0.61 | 103 |
| ff_162_m40_l | 4 | 0.724 | 0.634 | 0.425 | 6.1 | 21.8 | 211 | 499 | 483 | 85.4 | 0.35 | 0.60 | 0.71 | 0.56 | 105 |
| ff_162_85_h | 12 | 0.544 | 0.509 | 0.659 | 9.4 | 19.3 | 335 | 288 | 345 | 67.7 | 0.35 | 0.76 | 0.86 | 0.74 | 106 |
| ff_162_85_l | 4 | 0.540 | 0.507 | 0.663 | 9.4 | 18.2 | 266 | 394 | 341 | 67.4 | 0.32 | 0.67 | 0.73 | 0.58 | 108 |
| ff_198_m40_h | 12 | 0.712 | 0.644 | 0.733 | 5.1 | 23.6 | 261 | 493 | 567 | 52.9 | 0.19 | 1.21 | 1.14 | 1.20 | 103 |
| ff_198_m40_l | 4 | 0.709 | 0.647 | 0.736 | 5.1 | 22.4 | 206 | 516 | 517 | 52.8 | 0.16 | 0.51 | 0.50 | 0.50 | 104 |
| ff_198_85_h | 12 | 0.527 | 0.515 | 0.970 | 8.4 | 19.9 | 326 | 352 | 392 | 41.4 | 0.19 | 0.59 | 0.69 | 0.65 | 106 |
| ff_198_85_l | 4 | 0.524 | 0.513 | 0.974 | 8.4 | 18.8 | 258 | 448 | 371 | 41.1 | 0.19 | 0.51 | 0.59 | 0.52 | 107 |
| fs_162_m40_h | 11 | 0.903 | 0.679 | 0.410 | 8.4 | 23.7 | 257 | 439 | 491 | 103.9 | 0.45 | 0.70 | 0.92 | 0.58 | 103 |
| fs_162_m40_l | 4 | 0.903 | 0.698 | 0.408 | 8.4 | 22.5 | 203 | 459 | 444 | 103.9 | 0.40 | 0.64 | 0.80 | 0.57 | 104 |
| fs_162_85_h | 11 | 0.722 | 0.583 | 0.645 | 11.8 | 19.3 | 307 | 305 | 320 | 98.5 | 0.42 | 0.84 | 0.89 | 0.72 | 107 |
| fs_162_85_l | 4 | 0.723 | 0.594 | 0.643 | 11.8 | 18.2 | 247 | 334 | 278 | 98.6 | 0.40 | 0.76 | 0.79 | 0.72 | 109 |
| fs_198_m40_h | 11 | 0.887 | 0.692 | 0.720 | 6.3 | 24.3 | 251 | 471 | 536 | 72.3 | 0.21 | 0.64 | 0.60 | 0.65 | 103 |
| fs_198_m40_l | 4 | 0.888 | 0.708 | 0.719 | 6.3 | 23.2 | 198 | 490 | 480 | 72.3 | 0.20 | 0.46 | 0.56 | 0.42 | 104 |
| fs_198_85_h | 11 | 0.705 | 0.580 | 0.956 | 10.0 | 20.3 | 304 | 338 | 362 | 63.1 | 0.25 | 0.64 | 0.66 | 0.54 | 106 |
| fs_198_85_l | 4 | 0.706 | 0.590 | 0.955 | 10.0 | 19.2 | 242 | 382 | 328 | 63.1 | 0.23 | 0.59 | 0.65 | 0.55 | 108 |
| sf_162_m40_h | 11 | 0.672 | 0.688 | 0.241 | 6.1 | 24.2 | 253 | 490 | 644 | 109.9 | 0.47 | 0.71 | 0.83 | 0.68 | 103 |
| sf_162_m40_l | 4 | 0.671 | 0.686 | 0.241 | 6.0 | 22.9 | 200 | 537 | 590 | 109.8 | 0.44 | 0.66 | 0.74 | 0.62 | 104 |
| sf_162_85_h | 11 | 0.490 | 0.551 | 0.478 | 9.4 | 20.9 | 307 | 285 | 472 | 76.5 | 0.40 | 0.79 | 0.86 | 0.71 | 106 |
| sf_162_85_l | 4 | 0.491 | 0.547 | 0.477 | 9.4 | 19.8 | 243 | 503 | 440 | 76.5 | 0.39 | 0.72 | 0.77 | 0.67 | 107 |
| sf_198_m40_h | 11 | 0.659 | 0.708 | 0.544 | 5.1 | 24.9 | 246 | 505 | 672 | 65.4 | 0.23 | 0.87 | 0.77 | 0.73 | 103 |
| sf_198_m40_l | 4 | 0.660 | 0.705 | 0.544 | 5.1 | 23.7 | 194 | 543 | 618 | 65.4 | 0.20 | 0.50 | 0.52 | 0.44 | 104 |
| sf_198_85_h | 11 | 0.473 | 0.567 | 0.784 | 8.3 | 21.4 | 300 | 303 | 508 | 46.0 | 0.24 | 0.61 | 0.67 | 0.66 | 105 |
| sf_198_85_l | 4 | 0.474 | 0.560 | 0.784 | 8.4 | 20.3 | 237 | 515 | 461 | 46.1 | 0.22 | 0.55 | 0.59 | 0.51 | 107 |

Each column's worst: rail-source headroom 0.219 V (ss_162_m40_l; at least 0.2 V), R_sw
12.0 ohm (ss at 1.62 V, 85 C), output swing room 278 mV down (fs_162_85_l) and 285 mV up
(sf_162_85_h) against the 0.25 V the blocker's swing needs, LO gap 41.1 ps (ff_198_85_l),
start-up 0.49 us, wake 1.21 us and with RF precharged 1.14 us (0 V) and 1.20 us (VDD),
all at ff_198_m40_h, against 2 us, and loop margin 103 deg. The three failures that the
review's run at seven crossings found, each mended at its cause (design notes):

- **Blocker compression at fs, 1.62 V, 85 C** (3.10 dB against 1 dB): the output CM was
  tied to the input CM, 0.26 V under VDDT there. The CMFB now holds the output CM at
  VDDT/2: swing room at least 278 mV at every crossing (69 mV before); the gain drop
  there 0.56 dB on the extracted core, and 0.62 dB at ff_162_85_l (the review saw 0.87 dB at
  ff, 1.62 V, 85 C) (`signoff sim benches/sweep.toml blocker --corner
  fs_162_85_h,ff_162_85_l --samples 0`, the blocker bench of the run under Results).
- **Precharged wake at sf, 1.98 V, 85 C** (3.70 us with RF at VDD): the native switches
  leak from RF into the TIA inputs on the fast-NMOS corners at 85 C. An lvt PMOS clamp from
  RF to VSS, gated by the keeper's level and active only while the part is on: at most
  1.20 us with RF at VDD and 1.14 us at 0 V over the sweep; rows wake_rf0 and wake_rfvdd
  at every corner.
- **LO phases overlapping at ff, 1.98 V, -40 C** (-1.5 ps where the switches conduct,
  at that crossing's own V_CM): the buffers now interlock the phases (Blocks): gap at
  least 41.1 ps where the switches conduct, at every crossing; rows lo_gap (every corner)
  and lo_gap_mismatch (20 samples at ff_hot).

The crossings that decide something are corners of `signoff/crossings.toml`, which CI
runs with their short benches (the locked corners stay in `signoff/pudrx.toml`): the
swing room and the rail headroom at fs_162_85_h and sf_162_m40_h, the rail headroom also
at ss_162_m40_l, the wake and the precharged wake at ff_198_m40_h, the precharged wake at
sf_198_85_l, and the LO gap at ff_198_m40_h.

### Equations against benches (design review F3)

C_BB is 51 to 58 pF per node, so 4 (R_s + R_sw) C_BB is about 12 ns, five LO periods,
and the baseband nodes average. The equations (`scripts/budget.py`) take A, R_F and R_sw
of the extracted core at tt (dcstack bench in the sweep above: A = 22.01, Z_in = 250.5
ohm, so R_F = Z_in (1 + A) = 5.764 kohm; R_sw = 8.158 ohm). The plan's Z_in leaves out two
terms, both measured at tt on the extracted core at commit 20026d8: the RF node carries
843 fF of its own beside the 0.5 pF pad with every switch off (`signoff sim
benches/rfnode.toml rfcap --corner tt`), and each switch conducts for 0.2105 of the LO
period (`signoff sim benches/rfnode.toml lowindow --corner tt`). The script solves the four
paths with a window below a quarter period and a capacitance at the RF node. The table
gives Z_in at the pin with neither term, with each alone and with both, against the s11
bench at tt, 433 MHz (56.36 - j20.01 ohm in the run under Results; `python3
scripts/budget.py --a 22.01 --rf 5764 --rsw 8.158 --duty 0.2105 --cnode 843e-15 --bench
56.357-20.015j`).

| Equations | Window | C_node | Z_in | Apart from the bench |
|---|---|---|---|---|
| the plan's | 0.25 | - | 47.5 - j3.1 ohm | 19.1 ohm |
| four paths, pad only | 0.25 | 0 | 48.8 - j2.9 ohm | 18.7 ohm |
| window alone | 0.2105 | 0 | 61.9 - j8.0 ohm | 13.2 ohm |
| capacitance alone | 0.25 | 843 fF | 45.9 - j7.0 ohm | 16.7 ohm |
| both | 0.2105 | 843 fF | 53.6 - j15.5 ohm | 5.3 ohm |

Neither term alone comes within the review's 10 ohm; together they come within 5.3 ohm
(2.2 to 5.4 ohm over the lowindow bench's three measures of the window). With the same
inputs the equations give the model bench's R_th and K_V (247.0 ohm and 0.889 against
250.9 ohm and 0.886). The plan's Z_in also places R_sw beside R_sh, where the four-path
solution has it in series, 2.6 ohm higher (design notes). The conversion gain from the
plan's equations is 32.27 dB against the gain bench's 31.62 dB at tt (0.65 dB apart).
`make test-scripts` (part of `make test`) checks the equations against known answers.

### The real-number model (model/pudrx.sv)

`model/pudrx.sv` is the receiver as real-number SystemVerilog, one section a block,
written as the architecture's equations with the transistors' own parameters:

- **Mixer**, its baseband equivalent: path k (BI_P, BQ_P, BI_N, BQ_N) sees
  V_th,k = K_V Re{env e^(-j k pi/2)} through R_th = (R_s + R_sw) / d, env the complex
  envelope of the source's EMF about f_LO; the plan's 4-phase figures are d = 1/4 and
  K_V = 2 sqrt2 / pi = 0.900.
- **TIA half**, its two-port: C_BB at the input, R_F || C_F from the output, the native
  follower a gain a_f with a pole f_g into the inverter's gates, the output's C_O; the
  inverter as its two devices, each a forward EKV current times a drain law with its own
  knee, the PMOS fed from VDDT, so that the room up is VDDT - v_o; at rest its small-signal
  g_m and output conductance are the two-port's A0 G_O and G_O.
- **Rail and CMFB**: VDDT a node fed by the rail source (its current and output
  conductance) with its capacitance C_T, from which both halves' PMOS draw their
  currents, even part included; the CMFB's current into the inputs against the outputs'
  common mode and VDDT/2. The four mixer paths meet at the RF node's common mode behind
  the application's 100 pF DC block, so the baseband common mode is free at DC.
- **Noise**: seeded Gaussian sources, white: R_th's source part at 290 K and switch part,
  R_F, and the amplifier's input-referred E_N (all the TIA's noise but R_F's, from .noise).
- **Pins**: RF as the complex envelope (`rf_re`, `rf_im`), PD (outputs held at V_CM and
  the states reset; after release the outputs stay held for T_WAKE, the transistors'
  wake-up time), TRIM (the TIA pair's current 208 I_core (0.70 + 0.04 code); the gain
  parameters are the trimmed corner's), the four baseband outputs.

It runs under Verilator (`--binary --timing`): Icarus Verilog runs the same sources to the
same printed figures on the short tests, but took 294 s for the blocker sweep against 1.6 s
(the sources of ccfbf7f, ff_hot), and the noise runs' 2 ms records would take hours under
it. The step is 0.5 ns (BDF2): at 0.25 ns the gains did not move and B1dB and the 21.65 MHz
rejection moved at most 0.013 dB (tt and ff_hot, `scripts/model_run.py --dt 0.25e-9` at
d846377).

**Parameters, from quick transistor runs of the blocks** (`scripts/model.py`, bench
`modelparams`; `make model-params` writes `model/params/CORNER.txt`), never from the
conversion gain or gain drop that the model is compared with. At each corner, after the
trim search: R_sw as the gain bench measures it; the mixer with the LO running and its
four baseband nodes held at their V_CM (a differential offset gives R_th, hence d; the
-40 dBm tone gives K_V); the I and Q TIAs' two-ports from AC currents into their inputs
and then their outputs, 10 kHz to 1 GHz; .noise with the noise bench's source for E_N;
each TIA with its gates, outputs and VDDT forced at their operating point for C_T (AC),
the rail source's conductance G_S and the CMFB's G_CM, G_CMT and I_CM (DC sweeps of VDDT
and of the outputs' common mode); the inverter devices alone (the I TIA's as the
extraction writes them), their currents swept over gate, output and rail, to which each
device law is fitted, current and both slopes, within 0.1 V of the gate's operating point;
the wake bench's measurement for T_WAKE. From the run of `make model-params` at commit
ccfbf7f (each file's first line says so):

| Parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| R_sw (ohm) | 8.16 | 8.28 | 11.95 | 8.37 |
| R_th = (R_s + R_sw) / d (ohm) | 250.9 | 286.6 | 297.9 | 241.7 |
| effective duty d | 0.232 | 0.203 | 0.208 | 0.242 |
| K_V = V_th / V_s | 0.886 | 0.899 | 0.909 | 0.884 |
| A0 = g_m / G_O (I TIA half) | 26.25 | 29.34 | 25.81 | 22.86 |
| G_O (mS) | 0.938 | 0.952 | 0.826 | 0.943 |
| C_O (pF), I / Q | 2.37 / 1.70 | 2.45 / 1.76 | 2.44 / 1.76 | 2.30 / 1.65 |
| f_g (MHz), I / Q | 667 / 886 | 703 / 949 | 508 / 614 | 601 / 773 |
| R_F (kohm) | 5.782 | 6.350 | 6.740 | 5.132 |
| C_F (pF), I / Q | 30.51 / 29.09 | 34.06 / 32.64 | 34.06 / 32.64 | 27.15 / 25.73 |
| C_BB (pF), I / Q | 57.8 / 56.1 | 60.4 / 58.6 | 56.8 / 55.0 | 54.4 / 52.7 |
| VDDT at rest (V) | 1.196 | 1.400 | 1.164 | 1.006 |
| follower gain a_f | 0.874 | 0.877 | 0.859 | 0.866 |
| rail: G_S (uS), C_T (pF) | 83, 42.0 | 439, 59.4 | 114, 43.2 | 54, 40.6 |
| CMFB: G_CM (mS), I_CM (uA) | 0.461, 59 | 0.512, 73 | 0.418, 46 | 0.388, 29 |
| E_N (nV/rtHz) | 2.06 | 1.85 | 2.46 | 2.29 |
| T_WAKE (us) | 0.610 | 0.799 | 0.903 | 0.513 |
| trim code | 8 | 11 | 11 | 4 |

The I TIA is the drawn core's extraction and the Q TIA its schematic: C_F reads 4.6 %
higher in the extraction (Layout of the core), which the model turns into the I/Q phase of
-88.6 deg and the 0.1 dB imbalance below.

**The model's own runs** (`make model-check` at commit d846377, with those parameter files):

| Model run | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| conversion gain, tone at f_LO (dB) | 31.82 | 32.34 | 31.90 | 30.71 |
| gain at 1 MHz IF, I / Q (dB) | 30.17 / 30.30 | 29.90 / 30.06 | 29.42 / 29.58 | 29.62 / 29.73 |
| I/Q phase at 1 MHz IF (deg) | -88.64 | -88.70 | -88.66 | -88.64 |
| -3 dB bandwidth (MHz) | 1.46 | 1.15 | 1.13 | 1.86 |
| gain at 21.65 MHz against 1 MHz (dB) | -21.8 | -23.1 | -23.2 | -20.4 |
| gain drop, -6 dBm blocker (dB) | 0.292 | 0.152 | 0.206 | 0.643 |
| B1dB, blocker at 21.65 MHz (dBm) | -1.7 | 1.3 | -0.3 | -4.6 |
| VDDT and the outputs' common mode, -6 dBm blocker (mV) | -5.5, -3.2 | -4.2, -2.4 | -4.7, -2.7 | -6.0, -3.7 |
| NF at 1 MHz (dB) | 4.94 | 4.13 | 5.75 | 5.65 |
| NF at 1 MHz, 0 dBm blocker (dB; stretch row nf_blocker) | 5.03 | 4.20 | 5.90 | 5.89 |

**Model against transistors.** The model bench (`scripts/model.py`, row model_gain at
every corner) measures the parameters, runs the transistors' conversion gain as the gain
bench does (`benches/gain.inc`) and the model's gain test, and prints
gain_error_db = |CG model - CG transistors| and nf_blocker_db. In the CI run under
Results:

| Corner | CG transistors | CG model | gain_error_db (row model_gain, at most 1 dB) | nf_blocker_db (stretch, at most 15 dB) |
|---|---|---|---|---|
| tt | 31.62 dB | 31.82 dB | 0.20 | 5.03 |
| ss_cold | 32.05 dB | 32.34 dB | 0.29 | 4.20 |
| ss_hot | 31.60 dB | 31.90 dB | 0.30 | 5.90 |
| ff_hot | 30.48 dB | 30.71 dB | 0.24 | 5.89 |

The model reads 0.20 to 0.30 dB high at every corner; the plan's equations with the
quarter-period duty read 0.51 to 1.15 dB high (design notes). The model's large-signal
parts leave its small-signal gain where it was: its conversion gain is within 0.02 dB of
the earlier model's. The transistors' side moved with the gain bench's settling (-0.06 to
+0.05 dB, Simulation cost).

B1dB, the blocker level at 21.65 MHz offset that drops the gain by 1 dB, from the model
and from the transistors, beside each other in `make b1db` (outside CI): the transistors'
drop from bench b1db (the blocker bench's measurement, the two runs without the blocker
once and two a level, three levels about each corner's 1 dB point), the model's from its
blocker sweep with `model/params/`, B1dB linear between the two levels that bracket 1 dB.
From `make b1db` at commit f83595d (the model's drop at each level in parentheses):

| Corner | Transistors' drop at each level (model's) | B1dB, transistors | B1dB, model | Model - transistors |
|---|---|---|---|---|
| tt | -3: 0.494 (0.664) / -1: 0.947 (1.256) / +1: 2.015 (2.731) dB | -0.90 dBm | -1.72 dBm | -0.82 dB |
| ss_cold | -2: 0.497 (0.407) / 0: 0.743 (0.685) / +2: 1.240 (1.195) dB | +1.03 dBm | +1.34 dBm | +0.31 dB |
| ss_hot | -3: 0.447 (0.449) / -1: 0.814 (0.796) / +1: 1.483 (1.531) dB | -0.44 dBm | -0.31 dBm | +0.14 dB |
| ff_hot | -5: 0.744 (0.870) / -4: 1.036 (1.204) / -3: 1.466 (1.712) dB | -4.12 dBm | -4.61 dBm | -0.49 dB |

The two lie within 0.82 dB of each other at every corner (1 dB aimed at); the model
compresses a little early at tt and ff_hot and a little late at the slow corners. The run
took 32 transients of the receiver, 81 core-minutes of user time (39 minutes, three runs
at a time).

The model compressed 2.3 to 2.5 dB later than the transistors while it had no rail, no
common-mode path and a limit on the output alone. Runs at ff_hot showed the cause (design
notes): the I TIA fed from the model's own Thevenin equivalent of the mixer drops as the
receiver does (0.57 / 1.58 dB at -6 / -3 dBm, bench tiablk at ac706ef, against 0.57 / 1.47
dB), so the TIA compresses and not the mixer; the rail VDDT falls 5.6 / 11.3 mV under the
blocker (bench blkprobe at cfdeb57), and holding it takes the drop at -3 dBm to 1.19 dB
(tiablk with `--at hold_vt=1` at cfdeb57), so a quarter of the
compression is the rail's and the rest the inverters' large-signal currents, whose g_m and
output conductance vary over the blocker's swing. The model now carries both (Mixer, TIA
half, Rail and CMFB above), and with them its nf_blocker figure is read at a gain drop
near the transistors': 5.03 against 4.94 dB without the blocker at tt (seed 1; the seeds'
own scatter is about 0.1 dB). The model does not carry LO phase noise or the noise folded
from the LO's harmonics beyond the spot figure's 0.91 dB.

Row model_b1db holds the model's B1dB at ff_hot to the specification's -6 dBm (bench
modelb1db, `python3 scripts/model.py --b1db`: the block runs B1dB needs at the corner and
the model's blocker sweep; -4.61 dBm in 254 s of user time, `signoff sim signoff/pudrx.toml
modelb1db --corner ff_hot` at ac706ef). Its planted fault cf_mim_unit draws and netlists
C_F's MIM unit 18 um wide in place of 30 (the array keeps its outline): a copy of ac706ef
with the patch builds (`make pex-netlist`) and passes DRC and LVS (`signoff run
signoff/core.toml --only drc,lvs`), C_F reads 16.3 pF, and the row misses at -8.0 dBm.

### Loops

The TIA's differential loop is opened at its feedback pins by a Tian probe in the loop
bench on the extracted core (row tia_phase_margin, and the core's own row in
`signoff/core.toml`); the same bench drives the probes in common mode (`pm_cm_deg`). The
replica loop's margin (79 to 84 deg over the four corners, `signoff sim
benches/unit/bias.toml bias_loop --corner C`) and the CMFB loop's (6.8 to 10.6 dB of DC
loop gain, 79 to 90 deg, `signoff sim benches/unit/tia.toml tia_loop --corner C`) come
from the unit benches, which break those loops inside the blocks and so run on the
schematic only.

### Simulation cost and settling

**Where the time goes.** The gain, blocker, s11, power and model benches simulate the
whole receiver with the LO running at 433 MHz. The LO buffers set ngspice's step: their
interlocked chains switch somewhere in every quarter period, so the step stays near 14 ps
through the whole cycle (the buffers alone with lumped loads take the same 6,700
accepted and 1,900 rejected time points per 0.1 us as the whole receiver). Every other
device rides on that step, and each Newton iteration evaluates all of them (0.93 ms at
tt, 73 % of it in the device models). A simulated microsecond costs about 340,000
iterations, 5 to 6 core-minutes on this machine. Looser step control did not hold the
figures (below), so the lever is the simulated time.

**The floor, count x cost per row.** The rows with the LO running, their runs, the
simulated time of each run's transients and the total, before and after (the
specification fixes the blocker's 100-cycle window; it sets no window for the gain, S11
or power):

| Row | Runs | Transients a run, before | Transients a run, now | Simulated, before / now |
|---|---|---|---|---|
| conv_gain | 4 | 2 x 0.731 us | 0.546 + 0.096 us | 5.85 / 2.57 us |
| blocker_gain_drop | 4 | 4 x 0.481 us | 4 x 0.481 us | 7.70 / 7.70 us |
| blocker_gain_drop_mismatch | 5 | 4 x 0.481 us | 4 x 0.481 us | 9.62 / 9.62 us |
| s11 (stretch), s11_settled | 12 | 2 x 0.546 us | 1.246 + 0.096 us | 13.10 / 16.10 us |
| model_gain | 4 | 2 x 0.731 + 3 x 0.069 us | 0.546 + 0.096 + 3 x 0.069 us | 6.68 / 3.40 us |
| model_b1db | 1 | - | 3 x 0.069 us | - / 0.21 us |
| active_power | 1 | 0.481 us | 0.196 us | 0.48 / 0.20 us |
| Total | | | | 43.4 / 39.6 us |

At 5.5 core-minutes a microsecond the locked rows alone (conv_gain, blocker_gain_drop,
s11, model_gain) now cost about 165 core-minutes and the blocker rows with their mismatch
samples about 95: the blocker's four runs from the operating point (0 and 180 deg, with
and without the blocker) and its window stay as they were, so 150 core-minutes cannot be
reached with every row and sample in place.

**What each bench costs.** `python3 scripts/run_times.py build/signoff/pudrx
build/signoff/crossings build/signoff/core` on three runs: the benches of f269dd7 with only
the `rusage` lines added (before; other simulations shared the machine), the quiet CI run
of 03773c9 (after the cuts) and the CI run of 4e37c34 under Results (now, with S11's
1.2 us of settling; the datasheet's curve runs and design aids shared the machine). Core-
minutes of a shared run are loaded minutes. Time points and Newton iterations are
ngspice's own counts of every transient and do not depend on the machine:

| Configuration | Bench | Runs | Before: core-min / time points (k) / iterations (k) | After the cuts | Now |
|---|---|---|---|---|---|
| pudrx | blocker | 9 | 85.3 / 1,422 / 5,631 | 76.6 / 1,422 / 5,631 | 132.9 / 1,422 / 5,631 |
| pudrx | s11 | 12 | 61.4 / 1,041 / 4,185 | 28.7 / 517 / 2,079 | 101.7 / 1,280 / 5,147 |
| pudrx | model | 4 | 53.3 / 549 / 2,181 | 31.7 / 284 / 1,120 | 57.0 / 284 / 1,120 |
| pudrx | gain | 4 | 44.1 / 473 / 1,893 | 11.3 / 208 / 832 | 21.2 / 208 / 832 |
| pudrx | logap | 24 | 7.2 / 141 / 397 | 7.7 / 141 / 397 | 12.8 / 141 / 397 |
| pudrx | trim | 80 | 7.7 / 17 / 34 | 6.3 / 17 / 34 | 12.5 / 17 / 34 |
| pudrx | wake | 24 | 4.4 / 53 / 117 | 3.7 / 53 / 117 | 7.1 / 53 / 117 |
| pudrx | modelb1db | 1 | - | 3.4 / 17 / 69 | 3.7 / 17 / 69 |
| pudrx | power | 1 | 3.0 / 42 / 165 | 1.0 / 17 / 67 | 2.2 / 17 / 67 |
| pudrx | startup | 24 | 2.6 / 20 / 62 | 2.6 / 20 / 62 | 4.1 / 20 / 62 |
| pudrx | noise, loop, pdcurrent, wake_rf0, wake_rfvdd | 17 | 3.0 / 18 / 39 | 2.2 / 18 / 39 | 3.7 / 18 / 39 |
| pudrx | faults | 4 / 3 | - / 3 / 11 | - / 21 / 79 | - / 21 / 79 |
| crossings | dcstack, logap, wake, wake_rfvdd | 7 | 1.2 / 15 / 37 | 1.3 / 15 / 37 | 1.9 / 15 / 37 |
| core | loop | 4 | 4.3 / 0 / 0 | 3.0 / 0 / 0 | 3.7 / 0 / 0 |
| Total | | | 278 / 3,790 / 14,750 | 180 / 2,750 / 10,560 | 364 / 3,510 / 13,630 |

The whole `.ci/run` took 276 core-minutes of user plus system time in the loaded run
before, 197 after the cuts (quiet) and 320 now (shared). The cuts took 28 % of the Newton
iterations, not half: the blocker rows hold 5.6 million. S11's longer settling (below)
added 3.07 million iterations, all in the s11 bench; at the quiet run's cost per
iteration that is about 42 core-minutes, so a quiet `.ci/run` would now take about 240.

**What each attempt gave** (design notes, simulation cost):

1. Step and truncation control, withdrawn. The blocker's drop at ss_hot has a numerical
   scatter of about 0.05 dB (0.18 to 0.23 dB for trivial changes of the time grid, 0.215 dB
   at reltol 3e-4). Reltol 2e-3 saved 32 % but read 0.31 dB, and moved the conversion gain
   by -0.26 dB and S11 by 1.5 dB at tt; trtol, chgtol and device bypass did worse.
2. The second tone phase started from the first one's settled state, kept. A half LO
   period exchanges the phases 0 and 2, 1 and 3, and negates the tone, so the 180 deg run of
   the gain, s11 and model benches starts from the 0 deg run's window averages with each
   pair of TIA inputs and outputs exchanged and the DC block's charge in place
   (`benches/preset.inc`), and reads 20 cycles after 0.05 us. The clocks start with every
   switch off in the operating point (`lo_ss`). The gain's window is 20 LO cycles and the
   power bench's 0.15 us and 20 cycles. S11's settling was cut to 0.4 us too, which left
   the input unsettled; it is now 1.2 us (S11's settling, below).
3. The same start for the blocker's 180 deg runs, withdrawn: continued from the 0 deg
   runs' instantaneous state with the blocker advanced by 189 deg, they saved 23 % but read
   the drop 0.04 to 0.07 dB low, because the blocker moves the rail VDDT on a slow time
   constant and VDDT is not preset.

**What the cuts moved.** Each figure against the run of f269dd7, at tt and at the corner
nearest its limit, beside its numerical scatter (Sparse against KLU at the corners, the
gains 0.06 dB):

| Figure | tt | Corner nearest the limit | Elsewhere | Scatter |
|---|---|---|---|---|
| conversion gain | +0.045 dB (31.575 to 31.620) | ff_hot -0.018 dB | ss_cold -0.064, ss_hot -0.033 dB | 0.06 dB |
| active power | +0.004 mW | (tt only) | | 0.004 mW |
| model_gain | -0.05 dB | ss_hot +0.03 dB | ss_cold +0.06 dB | |
| blocker drop, every other row | unchanged to the last digit | | | |

The 1.5 us runs at tt and ff_hot put the settled conversion gain at 31.637 and 30.505 dB:
the gain bench now reads 0.017 and 0.029 dB low there, where it read 0.062 and 0.011 dB
low. At ss_cold, whose closed-loop pole is slowest, the 0 deg run's 20-cycle window reads
lower than the old 100-cycle window.

**S11's settling.** The s11 bench reads its 0 deg window after 1.2 us, and takes each
window's DC off v(rf) and i(vrfi) before forming the phasors. The tone's baseband response
settles as one pole (0.14 us at ss_hot), and S11 moves about 0.08 dB for each percent of it
still to come. The row s11_settled holds the I output difference to within 2 % over the
0.4 us before the window, under 0.01 dB of S11 still to come. The following table gives S11
at the RF pin against the settling before the window, from the design aid `signoff sim
benches/s11settle.toml s11settle --corner C --at f_lo=F` at commit 2dae476, which forms S11
as the s11 bench does:

| Settling | ss_hot 470 MHz | ss_hot 433 MHz | tt 470 MHz | tt 433 MHz | ss_cold 470 MHz | ss_cold 433 MHz | ff_hot 470 MHz |
|---|---|---|---|---|---|---|---|
| 0.4 us | -10.55 dB | -10.92 dB | -14.12 dB | -14.43 dB | -12.29 dB | -12.70 dB | -15.10 dB |
| 0.8 us | -10.13 dB | -10.47 dB | -13.89 dB | -14.28 dB | -11.65 dB | -12.21 dB | -14.91 dB |
| 1.2 us | -10.08 dB | -10.45 dB | -13.87 dB | -14.24 dB | -11.79 dB | -12.52 dB | -14.98 dB |
| 1.6 us | -10.08 dB | -10.45 dB | -13.87 dB | -14.21 dB | -11.70 dB | -12.36 dB | -15.01 dB |
| 2.0 us | -10.08 dB | -10.46 dB | -13.87 dB | -14.41 dB | -11.58 dB | -12.43 dB | -14.88 dB |

From 1.2 to 2 us S11 at ss_hot, 470 MHz moves by 0.002 dB, against 0.047 dB between
windows started 0.37 LO periods apart there (`--at s_shift=0.37`, at commit 326216c). At
433 MHz at tt, at ss_cold and at ff_hot the settled figure still scatters by 0.2 to 0.6 dB
between windows, while the outputs wander by up to 0.8 %: that is the figure's numerical
scatter, not settling. The 1.2 us cost the s11 bench 3.07 million more Newton iterations
than 0.4 us, about 42 core-minutes of a quiet `.ci/run` (What each bench costs, above).

**Which rows would have to change to fit 150 core-minutes.** About 90 core-minutes of a
quiet run must go. The costs per run in the quiet CI run of 03773c9: a blocker run 8.5
core-minutes (blocker_gain_drop and each of blocker_gain_drop_mismatch's five samples), a
model bench run 7.9 (2.8 of it the transistors' conversion gain, which repeats the gain
bench's), a gain run 2.8; an s11 run now about 5.9 (8.5 in the shared run of 4e37c34).
For example, blocker_gain_drop_mismatch at fewer samples, or s11 at fewer frequencies or
corners, would make it fit; every such choice changes a gate and is the specification's
owner's, so ci_budget stands in `signoff/pending`.

## Documents

- [`doc/datasheet.md`](doc/datasheet.md): the datasheet (pins, operating conditions,
  electrical characteristics, curves, application notes), generated by `make datasheet`
  (`scripts/datasheet.py`) with its plots in `doc/datasheet/`.
- `doc/design-notes.md`: every design failure met, with its cause and fix.
- [`doc/design_review.rst`](doc/design_review.rst): the design review's table, every case
  raised against the plan and the design (F1 to F8, the later reviews' cases) with its
  severity, fix and the test or run that covers it.
- `doc/pudrx_core.png`: the drawn core (`make layout-png`).
- `spec/table.md`, `spec/values.csv`: written by `signoff run` (the run under Results).
- `model/params/CORNER.txt`: the model's parameters, generated by `make model-params`.
