* pudrx_lobuf: LO buffers of pudrx (433 MHz): four 25% phases, AND-gated,
* non-overlapping, with power-down, driving the switch gates of pudrx_mixer.
*
* Ports
*   LOI_P, LOI_N, LOQ_P, LOQ_N  in   quadrature clocks, 0 / VDDLO, 50% duty, f_LO;
*                                    phases 0, 180, 90, 270 deg. Each clock drives
*                                    one ON and one OFF gate input (80 to 90 fF)
*   PD          in   CMOS, 1 = power-down: every switch off whatever the LO does
*   LO0..LO3    out  NMOS switch gates, high = on; phase k is high from k*90 deg
*                    to (k+1)*90 deg of LOI_P
*   LO0B..LO3B  out  PMOS switch gates, low = on, the complements of LO0..LO3
*   VDDLO       supply, the corner's vdd (1.62 to 1.98 V); VSS ground
*
* Key numbers (unit bench lobuf_edges, driving pudrx_mixer, 433 MHz, bench
* clocks with 60 ps 10-90% edges; tt / ss_cold / ss_hot / ff_hot):
*   gap between adjacent phases at VDD/2: 23.5 / 21.8 / 36.2 / 25.0 ps, no overlap
*   LOk vs LOkB alignment, worst edge:     1.7 /  7.5 /  4.2 /  5.4 ps
*   10-90% edges at the switch gates, worst: 55 / 64 / 72 / 50 ps
*   duty of each phase at VDD/2: 23.4 to 24.1%
*   VDDLO current at tt: 4.21 mA, 7.58 mW (buffers and switch gates)
*   power-down leakage from VDDLO, LO static, ff_hot: 0.09 uA
*
* Structure of one phase (pudrx_lobuf_phase):
*   NAND3(ON, OFF, PD_B) -> nd -> inverter -> x (the AND) ->
*     NMOS-gate path: inverter -> y -> final inverter -> LO
*     PMOS-gate path: inverter -> u -> inverter -> z -> final inverter -> LOB
*   The ON input starts the phase and the OFF input ends it (phase 0: LOI_P
*   starts it at 0 deg, LOQ_N ends it at 90 deg), so every phase starts through
*   the middle device of the NMOS stack and ends through the top device and the
*   large pull-up, and the four phases time alike. PD_B sits at the foot of the NMOS stack: static, made wide so the
*   stack acts as two devices; in power-down it cuts the stack, nd stays high,
*   LO low and LOB high.
*
* Non-overlap (rising edges slower than falling): the gap between the phase
* that ends and the one that starts at the same LO edge is the sum of the
* rise-minus-fall delays of the stages. At tt, in ps (ss_cold, ss_hot, ff_hot):
*   final inverter (strong NMOS: 31 ps fall, 55 ps rise)  +15 (19, 16, 13)
*   AND inverter x (PMOS weak for its load)               +22 (40, 26, 14)
*   NAND nd (rises slower than it falls)                  -11 (-22, -8, -7)
*   inverter y                                             -2 (-15, 2, 5)
*   gap at VDD/2                                          23.5 (21.8, 36.2, 25.0)
* The final stage's part comes from the edge shapes at the switch gates and
* hardly moves over the corners; the stage sizes were set together (scripted
* search over the four corners) so that the PMOS-driven parts (x, nd, y), which
* grow most at ss_cold, largely cancel. The PMOS-gate path mirrors the NMOS-gate path:
* LOB falls (switch on) slower than it rises.
*
* Alignment: the PMOS-gate path has one inverter more than the NMOS-gate path
* (LOB = NOT LO) but drives a tenth of the load, so its three small stages
* match the delay of the two large ones within 10 ps at every corner.
*
* Leakage: standard-threshold devices only. The PMOS devices use L = 0.18 um:
* at ff_hot the pfet_01v8 leaks about 32 nA/um at L = 0.15 um against
* 0.08 nA/um at 0.18 um, and the PMOS that are off in power-down (235 um a
* phase) would otherwise draw about 30 uA.
* Diffusion areas and perimeters follow the kit's finger formulas
* (0.29 um contacted diffusion), fingers of at most 5 um.

.subckt pudrx_lobuf_phase ON OFF PD_B LO LOB VDDLO VSS
* AND gate, first half: NAND3 of OFF (top), ON, PD_B (foot) -> nd
* stack: 18 um each; a weaker stack makes nd fall slowly and the x stage's
* delay (PMOS-driven) grow at ss_cold
XMNA1 nd OFF na1 VSS sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74
XMNA2 na1 ON na2 VSS sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74
* foot: static PD_B, wide so it adds little to the stack
XMNA3 na2 PD_B VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
* pull-up of the OFF input: it ends the phase, so strong (nd rises 11 ps later
* than it falls at tt; weaker, the gap shrinks at ss_cold)
XMPA1 nd OFF VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=27 l=0.18 nf=6 ad=3.915 as=5.22 pd=28.74 ps=38.32
* pull-up of the ON input: only restores nd while the phase is already ended; small
XMPA2 nd ON VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* pull-up of PD_B: holds nd high in power-down only; minimum width
XMPA3 nd PD_B VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* AND gate, second half: nd -> x = ON & OFF & PD_B; drives inverters 2 and 5
* (106 um of gate); the PMOS is small for that load, so x rises 22 ps slower
* than it falls at tt: part of the gap
XMN1 x nd VSS VSS sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 nf=3 ad=2.03 as=2.03 pd=15.16 ps=15.16
XMP1 x nd VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=28 l=0.18 nf=6 ad=4.06 as=5.413 pd=29.74 ps=39.65

* NMOS-gate path, inverter 2: x -> y, drives the final inverter (276 um of
* gate), fanout about 3; P:N 4:1 so y rises about as fast as it falls (tt)
XMN2 y x VSS VSS sky130_fd_pr__nfet_01v8 w=17.5 l=0.15 nf=4 ad=2.537 as=3.806 pd=18.66 ps=27.99
XMP2 y x VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=70 l=0.18 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
* NMOS-gate path, final inverter: y -> LO, load about 0.36 pF of switch gate
* NMOS 88 um: fast fall (31 ps at tt), the off edge of the switch
XMN3 LO y VSS VSS sky130_fd_pr__nfet_01v8 w=88 l=0.15 nf=18 ad=12.76 as=14.18 pd=93.22 ps=103.6
* PMOS 188 um: 55 ps rise at tt (limit 60), 64 ps at ss_cold (limit 90); the
* slower rise is the non-overlap gap
XMP3 LO y VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=188 l=0.18 nf=38 ad=27.26 as=28.69 pd=199 ps=209.5

* PMOS-gate path: three inverters x -> u -> z -> LOB, load about 0.03 pF.
* Sized (with the final NMOS) for LOB to fall with LO's rise and rise with
* LO's fall at tt, ss_cold, ss_hot and ff_hot.
* inverter 5: light load on x, strong PMOS (u rises quickly: LOB's off edge early)
XMN5 u x VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMP5 u x VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=15 l=0.18 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
* inverter 6: fanout about 2 into the final inverter
XMN6 z u VSS VSS sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16
XMP6 z u VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=18.5 l=0.18 nf=4 ad=2.682 as=4.024 pd=19.66 ps=29.49
* final inverter: weak NMOS (LOB falls, switch on, later), PMOS for a fast rise
* (switch off early): the mirror of the NMOS-gate path
XMN4 LOB z VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
XMP4 LOB z VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=20 l=0.18 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
.ends pudrx_lobuf_phase

.subckt pudrx_lobuf LOI_P LOI_N LOQ_P LOQ_N PD LO0 LO1 LO2 LO3 LO0B LO1B LO2B LO3B VDDLO VSS
* local power-down inverter PD -> PD_B: static, drives the four NAND feet
* (120 um of gate) in about 1 ns; small devices for low leakage
XMNPD PD_B PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPPD PD_B PD VDDLO VDDLO sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase k: pudrx_lobuf_phase ON OFF PD_B LO LOB (ON starts the phase, OFF ends it)
* phase 0, 0 to 90 deg: LOI_P & LOQ_N
XPH0 LOI_P LOQ_N PD_B LO0 LO0B VDDLO VSS pudrx_lobuf_phase
* phase 1, 90 to 180 deg: LOQ_P & LOI_P
XPH1 LOQ_P LOI_P PD_B LO1 LO1B VDDLO VSS pudrx_lobuf_phase
* phase 2, 180 to 270 deg: LOI_N & LOQ_P
XPH2 LOI_N LOQ_P PD_B LO2 LO2B VDDLO VSS pudrx_lobuf_phase
* phase 3, 270 to 360 deg: LOQ_N & LOI_N
XPH3 LOQ_N LOI_N PD_B LO3 LO3B VDDLO VSS pudrx_lobuf_phase
.ends pudrx_lobuf
