* pudrx_mixer: 4-phase, 25% duty CMOS passive mixer of pudrx (433 MHz).
*
* Four transmission gates from the RF node to the four baseband nodes. Each
* gate is on while its phase k of pudrx_lobuf is high; the phases do not
* overlap, so RF meets one baseband node at a time.
*
* Ports
*   RF     in/out  RF node, DC at V_CM (0.40 to 0.77 V over the corners), 50 ohm source
*   BI_P   in/out  baseband node of phase 0 (0 deg), DC at V_CM, C_BB >= 50 pF outside
*   BQ_P   in/out  baseband node of phase 1 (90 deg)
*   BI_N   in/out  baseband node of phase 2 (180 deg)
*   BQ_N   in/out  baseband node of phase 3 (270 deg)
*   LO0..LO3    in  NMOS gates, 0 / VDDLO, high = on (from pudrx_lobuf)
*   LO0B..LO3B  in  PMOS gates, VDDLO / 0, low = on (from pudrx_lobuf)
*   VNW    supply  n-well of the PMOS switches, tied to VDDA
*   VSS    supply  ground, body of the NMOS switches
*
* Key numbers (unit bench mixer_rsw: one switch on, 100 uA DC; R_off with
* 10 mV across an open switch):
*   R_sw at the corner's own V_CM: tt 7.8 ohm (V_CM 0.58 V), ss_cold 7.7 ohm
*   (0.77 V), ss_hot 11.3 ohm (0.57 V), ff_hot 8.2 ohm (0.40 V); over V_CM =
*   0.4 to 0.8 V at most 8.6 ohm at tt and 12.8 ohm at any corner.
*   R_off: at least 9.9 kohm (ff_hot, V_CM = 0.4 V), 7 Mohm or more at the
*   other corners' own V_CM.
*   Gate load a phase (V_CM 0.58 V, tt): 0.35 pF on LOk, 0.03 pF on LOkB.
*
* Device choice (review F5: each half sized from its overdrive at each
* corner's V_CM, here 0.40 to 0.80 V).
*   NMOS half: native nfet_03v3_nvt, L = 0.5 um (its bin minimum). Its
*   threshold is near 0 V, so its overdrive is about V_LO - V_CM at every
*   corner: per 100 um it gives 17 to 21 ohm at tt and 14 to 19 ohm at ss_cold
*   over V_CM = 0.4 to 0.8 V. The low-threshold nfet_01v8_lvt (L = 0.15) is
*   better only at low V_CM: per 100 um it gives 12.4 ohm at tt (0.6 V) but
*   72 ohm at ss_cold with V_CM = 0.77 V and 118 ohm at 0.80 V (threshold and
*   body effect eat the 0.85 V of gate drive), so it would need about 790 um
*   (0.8 pF a phase) against 240 um of native (0.35 pF), and its R_sw would
*   climb steeply with any rise of V_CM. The native device still blocks when
*   its gate is at 0 V: its worst case is ff_hot at the lowest V_CM (see R_off),
*   about 40 times the 257 ohm baseband impedance.
*   PMOS half: pfet_01v8_lvt, L = 0.35 um (its bin minimum), n-well on VNW.
*   With the gate at 0 V its V_SG is V_CM, 0.4 to 0.8 V, at or below its
*   threshold: it adds little (per 100 um 1140 ohm at tt with V_CM 0.6 V, 690 ohm
*   at ss_cold with 0.8 V), so the NMOS sets R_sw. It is kept, at 50 um, to hold
*   the gate conducting over the whole node range: the switch stays under
*   100 ohm from 0 V to VDD at tt and ss_cold (RF precharged to VDD at wake-up,
*   large positive excursions), where at ss_cold the native NMOS alone opens
*   above about 1.4 V. Cost: 0.03 pF a phase, under 10% of the switch gate load.
*   Diffusions: the drain (the smaller, inner diffusion of an even finger
*   count) faces RF, so the four switches add the least junction capacitance to
*   the RF node (input match); the baseband nodes carry C_BB anyway.

.subckt pudrx_mixer RF BI_P BQ_P BI_N BQ_N LO0 LO1 LO2 LO3 LO0B LO1B LO2B LO3B VNW VSS

* phase 0: RF to BI_P
* NMOS: 240 um native (3 x 80 um, 10 um fingers; one instance may be at most
* 101 um wide): R_sw 7.8 ohm at tt, 11.3 ohm at ss_hot.
XMN0 RF LO0 BI_P VSS sky130_fd_pr__nfet_03v3_nvt w=80 l=0.5 nf=8 m=3 ad=11.6 as=14.5 pd=82.32 ps=102.9
* PMOS: 50 um lvt, 5 um fingers: conducts above V_CM, where the NMOS fades
XMP0 RF LO0B BI_P VNW sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48

* phase 1: RF to BQ_P (same sizes as phase 0)
XMN1 RF LO1 BQ_P VSS sky130_fd_pr__nfet_03v3_nvt w=80 l=0.5 nf=8 m=3 ad=11.6 as=14.5 pd=82.32 ps=102.9
XMP1 RF LO1B BQ_P VNW sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48

* phase 2: RF to BI_N (same sizes as phase 0)
XMN2 RF LO2 BI_N VSS sky130_fd_pr__nfet_03v3_nvt w=80 l=0.5 nf=8 m=3 ad=11.6 as=14.5 pd=82.32 ps=102.9
XMP2 RF LO2B BI_N VNW sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48

* phase 3: RF to BQ_N (same sizes as phase 0)
XMN3 RF LO3 BQ_N VSS sky130_fd_pr__nfet_03v3_nvt w=80 l=0.5 nf=8 m=3 ad=11.6 as=14.5 pd=82.32 ps=102.9
XMP3 RF LO3B BQ_N VNW sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48

.ends pudrx_mixer
