* pudrx_lobuf: LO buffers of pudrx (433 MHz): four 25% phases, AND-gated, with an
* interlock that keeps adjacent phases apart where the switches conduct, and power-down,
* driving the switch gates of pudrx_mixer.
*
* Ports
*   LOI_P, LOI_N, LOQ_P, LOQ_N  in   quadrature clocks, 0 / VDDLO, 50% duty, f_LO;
*                                    phases 0, 180, 90, 270 deg. Each clock drives
*                                    one ON and one OFF gate input (37 um of gate,
*                                    about 60 fF)
*   PD          in   CMOS, 1 = power-down: every switch off whatever the LO does
*   LO0..LO3    out  NMOS switch gates, high = on; phase k is high from k*90 deg
*                    to (k+1)*90 deg of LOI_P
*   LO0B..LO3B  out  PMOS switch gates, low = on, the complements of LO0..LO3
*   VDDLO       supply, the corner's vdd (1.62 to 1.98 V); VSS ground
*
* Key numbers (receiver bench logap: the whole receiver at its own V_CM, drawn core
* extracted, the top's wire loads, 433 MHz, bench clocks with 60 ps 10-90% edges;
* tt / ss_cold / ss_hot / ff_hot):
*   gap where the switches conduct (lo_gap_ps): 79 / 140 / 113 / 41 ps; at least 41 ps
*     at the 40 crossed corners of the specification's ranges (ff, 1.98 V, 85 C)
*   gap at VDD/2: 102 / 137 / 142 / 84 ps; narrowest phase at VDD/2 20.6 / 19.0 / 18.8 /
*     21.3% of the period (the first cut: 21.7 ps and 24.1% at tt)
*   10-90% edges at the switch gates, worst: 58 / 74 / 76 / 58 ps
*   LOk vs LOkB at VDD/2, worst: 11 / 28 / 20 / 7 ps (LOkB late at the slow corners)
*   buffer delay (the stimulus' t_buf): 323 / 419 / 419 / 275 ps
*   VDDLO at tt (power bench): 4.77 mA, 8.6 mW (the first cut on the same receiver:
*     4.58 mA; with the schematic mixer, unit bench: 8.2 mW)
*   power-down leakage from VDDLO, ff_hot (unit bench): 1.2 uA
* Unit bench: signoff sim benches/unit/lomix.toml lobuf_edges --corner tt [--at vcm=V]
*
* Non-overlap by interlock. The first cut made the
* gap from rise-minus-fall delay skews, which track the P/N strength ratio and the edge
* shapes: where the native switches start to conduct (well below VDD/2 at the hot and
* fast corners: 0.19 V at sf, 1.98 V, 85 C) its phases overlapped by up to 18 ps. Here
* phase k+1 may turn on only after phase k's NMOS switch gate has fallen: an inverter of
* its own (the sense, s = NOT PREV, PREV = LOk) feeds the NAND that drives phase k+1's
* final PMOS. The gap is then the sum of three delays (sense rise, yp fall, LO rise) less
* LOk's fall from the sense's trip (1.0 V at tt, 1.3 V at ff_hot) to the conduction level:
* at least 41 ps over the corners, not a difference of skews. Its price is the window:
* about 100 ps at VDD/2 at tt against 22 ps before: the gain bench at tt gives 31.61 dB
* against 31.83 dB with the first cut's buffers on the same receiver (-0.22 dB).
*
* Structure of one phase (pudrx_lobuf_phase ON OFF PREV PD_B LO LOB):
*   NAND3(OFF, ON, PD_B) -> nd -> inverter -> x (the AND; arms the phase)
*   sense: PREV -> s (high once the previous phase's NMOS switch gate is low)
*   yp = NAND(x, s): gate of the final PMOS (LO rises when both are high)
*   yn = NOT x: gate of the final NMOS (falls early, on x, so the final stage
*        breaks before it makes; rises at the phase end after yp)
*   LO: final stage, split gates (yp, yn)
*   LOB: its own split-gate stage, pulled down by u = NOT yp over a foot switched by
*        v = NOT yn, pulled up by v: each LOB edge follows the final-stage gate signal
*        that makes the matching LO edge, through one light inverter
* The ON input starts the phase, the OFF input ends it (phase 0: LOI_P starts it at
* 0 deg, LOQ_N ends it at 90 deg). PD_B sits at the foot of the NAND stack: in
* power-down nd stays high, LO low (yn high, yp high) and LOB high (v low).
*
* Alignment: LOkB follows LOk through one light inverter more than LOk has; that inverter
* slows more than the heavy final stage at low supply and cold, so LOkB lags by 20 ps or
* more at ss_cold. The PMOS half conducts only below 0.15 to 0.47 V on its gate, late in
* LOkB's fall and early in its rise, so the lag does not join phases (lo_gap counts both
* halves).
*
* Leakage and devices: standard-threshold devices only. PMOS that are off in power-down
* use L = 0.18 um, except the final PMOS (L = 0.17 um: 0.97 nA/um at ff_hot against 0.08
* at 0.18 and 32 at 0.15; 8% more current, 6% less gate) and the u inverter's PMOS
* (L = 0.16 um: 5 nA/um). PMOS that are on in power-down use L = 0.15 um. Diffusion areas
* and perimeters follow the kit's finger formulas (0.29 um contacted diffusion), fingers
* of at most 5 um; the drain takes the inner diffusions.
* Power (tt, schematic mixer, 8.2 mW, split by node from each PMOS source's current):
* LO nodes 3.1 mW (switch gates, wires and the final drains), yp 1.8, yn 0.75, LOB 0.75,
* x 0.65, v 0.45, u 0.25, nd 0.25, s 0.2.

.subckt pudrx_lobuf_phase ON OFF PREV PD_B LO LOB VDDLO VSS
* AND gate, first half: NAND3 of OFF (top), ON, PD_B (foot) -> nd. Its speed sets only
* where the window sits, not the gap: 10 um stack devices keep the clock pins light.
XMNA1 nd OFF na1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMNA2 na1 ON na2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* foot: static PD_B, wider so it adds little to the stack
XMNA3 na2 PD_B VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* pull-up of the OFF input: ends the phase (nd rises, x falls)
XMPA1 nd OFF VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=13 l=0.18 nf=3 ad=2.513 as=2.513 pd=18.493 ps=18.493
* pull-up of the ON input: only restores nd while the phase is already ended; small
XMPA2 nd ON VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pull-up of PD_B: holds nd high in power-down only; minimum width
XMPA3 nd PD_B VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* AND gate, second half: x = ON & OFF & PD_B (79 um of gate: yp's NAND, yp's pull-up, yn)
* PMOS 14 um: x rises (arms the phase) 100 ps or more before the sense fires; NMOS 4 um:
* x falls at the phase end, whose timing only places the window
XMN1 x nd VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1 x nd VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=14 l=0.18 nf=3 ad=2.707 as=2.707 pd=19.827 ps=19.827

* Sense, the interlock's own gate on the previous phase's NMOS switch gate: s rises once
* PREV has fallen (trip 1.0 V at tt, 0.8 V at ss_cold, 1.3 V at ff_hot). PMOS 22 um
* (L = 0.15, on in power-down): s rises in 25 ps into yp's NAND; it adds 40 fF to PREV.
* NMOS 3 um holds s low against coupling while PREV is high.
XMNS s PREV VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPS s PREV VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=22 l=0.15 nf=5 ad=3.828 as=3.828 pd=28.14 ps=28.14

* yp = NAND(x, s), the final PMOS gate (0.3 pF). s arrives last, so its NMOS sits at the
* output and the node below is already discharged through x's: yp falls 30 ps after s
* (tt). 27.5 um each: a faster yp fall shortens the gap but loads s and x.
XMNPS yp s n2 VSS sky130_fd_pr__nfet_01v8 w=27.5 l=0.15 nf=6 ad=3.987 as=5.317 pd=29.24 ps=38.987
XMNPX n2 x VSS VSS sky130_fd_pr__nfet_01v8 w=27.5 l=0.15 nf=6 ad=3.987 as=5.317 pd=29.24 ps=38.987
* pull-up on x: at the phase end yp must rise (final PMOS off) before yn does (final NMOS
* on); 31 um at L = 0.15 (on in power-down) does it 30 ps before yn at tt
XMPPX yp x VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=31 l=0.15 nf=7 ad=5.137 as=5.137 pd=37.749 ps=37.749
* pull-up on s: holds yp high while the previous phase is on and this one is armed
* (clocks held static); minimum
XMPPS yp s VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* yn = NOT x, the final NMOS gate (0.1 pF). It falls on x, long before yp, and rises at
* the phase end 30 ps after yp; PMOS 15 um (L = 0.15, on in power-down) sets LO's fall
XMNN yn x VSS VSS sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=2 ad=0.943 as=1.885 pd=7.08 ps=14.16
XMPN yn x VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16

* Final stage, LO: 0.39 pF of switch gate and wire (more with the drawn core's wiring)
* plus 0.1 pF of its own. NMOS 52 um: LO falls in 10-90% 56 ps at tt (limit 60) on the
* receiver with the extracted core, 61 ps at ss_cold.
XMN3 LO yn VSS VSS sky130_fd_pr__nfet_01v8 w=52 l=0.15 nf=11 ad=8.226 as=8.226 pd=60.207 ps=60.207
* PMOS 160 um at L = 0.17 (off in power-down: 0.16 uA at ff_hot): 58 ps rise at tt
* (limit 60), 74 ps at ss_cold (limit 90), on the receiver; its rise is the last third
* of the gap
XMP3 LO yp VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=160 l=0.17 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86

* LOB stage. u = NOT yp with a strong PMOS and a weak NMOS: u starts to rise when the
* final PMOS starts to conduct (same gate, same kind of device), and falls at the phase
* end whenever it may (the foot below cuts LOB's pull-down first). PMOS 28 um at
* L = 0.16 (off in power-down, 0.15 uA at ff_hot).
XMN5 u yp VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP5 u yp VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=28 l=0.16 nf=6 ad=4.06 as=5.413 pd=29.74 ps=39.653
* v = NOT yn with a strong NMOS: v falls when the final NMOS starts to conduct; its
* PMOS (8.5 um) restores v while the phase is armed, 60 ps or more before u rises
XMN6 v yn VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74
XMP6 v yn VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=8.5 l=0.18 nf=2 ad=1.232 as=2.465 pd=9.08 ps=18.16
* LOB: 0.15 pF (PMOS switch gate and wire). Pull-down: u over a foot on v, so the stage
* never fights itself at the phase end although u falls late; 20 um each.
XMN4 LOB u n4 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMN4V n4 v VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* pull-up on v: 32 um at L = 0.15 (on in power-down)
XMP4 LOB v VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=7 ad=5.303 as=5.303 pd=38.891 ps=38.891
* holder on u: keeps LOB high while the phase is armed but waits for the sense; minimum
XMP4U LOB u VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pudrx_lobuf_phase

.subckt pudrx_lobuf LOI_P LOI_N LOQ_P LOQ_N PD LO0 LO1 LO2 LO3 LO0B LO1B LO2B LO3B VDDLO VSS
* local power-down inverter PD -> PD_B: static, drives the four NAND feet
* (64 um of gate) in about 1 ns; small devices for low leakage
XMNPD PD_B PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPPD PD_B PD VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase k: pudrx_lobuf_phase ON OFF PREV PD_B LO LOB (ON starts the phase, OFF ends it,
* PREV is the NMOS switch gate of the phase before, which must have fallen first)
* phase 0, 0 to 90 deg: LOI_P & LOQ_N, after phase 3
XPH0 LOI_P LOQ_N LO3 PD_B LO0 LO0B VDDLO VSS pudrx_lobuf_phase
* phase 1, 90 to 180 deg: LOQ_P & LOI_P, after phase 0
XPH1 LOQ_P LOI_P LO0 PD_B LO1 LO1B VDDLO VSS pudrx_lobuf_phase
* phase 2, 180 to 270 deg: LOI_N & LOQ_P, after phase 1
XPH2 LOI_N LOQ_P LO1 PD_B LO2 LO2B VDDLO VSS pudrx_lobuf_phase
* phase 3, 270 to 360 deg: LOQ_N & LOI_N, after phase 2
XPH3 LOQ_N LOI_N LO2 PD_B LO3 LO3B VDDLO VSS pudrx_lobuf_phase
.ends pudrx_lobuf
