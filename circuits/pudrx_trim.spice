* pudrx_trim: 4-bit binary-weighted PMOS mirror trim DAC of pudrx.
*
* Ports (in order):
*   IIN   in   diode-connected PMOS input from VDD; pudrx_bias sinks I_core here
*              (18 uA nominal; IIN sits 1.0 to 1.2 V below VDD)
*   IOUT  out  4 x I_ref = 4 x I_core x (0.70 + 0.04 x code), sourced into
*              pudrx_bias IREF (a diode of four follower-sink units at 0.92 to
*              0.96 V, so 0.66 V below VDD at ss_cold): the bias needs four
*              times I_ref to charge the VBN line quickly
*   T0..T3 in  CMOS, static, T0 = LSB, 1 = leg on
*   VDD   supply (VDDA), 1.62 to 1.98 V
*   VSS   ground
*
* Unit: pfet_01v8 w=1 l=2 at 0.02 x I_core (0.36 uA). Input diode 50 units, fixed
* leg 140 units, bit legs 8/16/32/64 units: code 0..15 gives 4 x (0.70 to 1.30)
* x I_core in steps of 4 x 4 % (8 units). Each leg is its own instance (m and
* mult both set, so that the kit draws one mismatch for the leg's summed
* current). The legs are switched at their gates, never in their drains: at
* four times the current, drain switches at IOUT = 0.93 V (nearly off at
* VDD = 1.62 V) took up to 1.5 % off the ratio at ss_cold. Signoff, code 8:
* I_ref/I_core 1.014 to 1.020 over the corners and within -0.4/+0.3 % of its
* 27 C, 1.8 V value over 1.62..1.98 V and -40..85 C; step 3.96 to 3.99 %, DNL
* and INL under 0.01 LSB (no mismatch). With I_core = 0 (power-down) nothing
* flows.
.subckt pudrx_trim IIN IOUT T0 T1 T2 T3 VDD VSS
* input diode, 50 units
xin IIN IIN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=50 mult=50
* fixed leg, 140 units (4 x 0.70 x I_core)
xfx IOUT IIN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=140 mult=140
* bit legs, 8/16/32/64 units (0.16/0.32/0.64/1.28 x I_core), drains on IOUT;
* each leg is switched at its gate, so no switch sits in the current path and the
* legs keep the fixed leg's V_SD (IOUT is 0.66 V below VDD at ss_cold)
xl0 IOUT g0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xl1 IOUT g1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
xl2 IOUT g2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32
xl3 IOUT g3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 mult=64
* gate switches: a transmission gate joins the leg's gate to IIN (no DC flows in
* it, so it adds no error) when the bit is 1; a PMOS ties the gate to VDD (leg
* off) when it is 0. Minimum size: they only charge the leg's gate.
xs0n g0 T0 IIN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs0p g0 tb0 IIN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu0 g0 T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1n g1 T1 IIN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1p g1 tb1 IIN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu1 g1 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2n g2 T2 IIN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2p g2 tb2 IIN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu2 g2 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs3n g3 T3 IIN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs3p g3 tb3 IIN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu3 g3 T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* local inverters for the PMOS switch gates
xi0p tb0 T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi0n tb0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p tb1 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi1n tb1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p tb2 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2n tb2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3p tb3 T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi3n tb3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends pudrx_trim
