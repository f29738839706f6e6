* pudrx: 433 MHz mixer-first receiver front end, top level (architecture: Block diagram).
* The drawn core (mixer, I TIA, bias), the Q TIA, the LO buffers and the trim DAC, with
* estimated capacitance on the lines between the core and the undrawn blocks; the wiring
* inside the core comes from its extraction.
* The I TIA's, the Q TIA's and the replica's supplies are joined to VDDA here through
* 0 V current probes (vprobe_ti, vprobe_tq, vprobe_r): the benches read the TIA and
* replica currents there. They are bench probes, not part of the design.
*
* Ports
*   RF                          in   50 ohm RF input (DC-coupled to the switches, DC at V_CM;
*                                    the application AC-couples the antenna with 100 pF)
*   LOI_P LOI_N LOQ_P LOQ_N     in   quadrature clocks at f_LO, 0 / VDDLO, 50% duty,
*                                    phases 0, 180, 90, 270 deg
*   BBI_P BBI_N BBQ_P BBQ_N     out  differential I and Q baseband, CM = V_CM, 1 pF load each
*   PD                          in   CMOS, 1 = power-down
*   TRIM0..TRIM3                in   CMOS, static; I_ref = I_core x (0.70 + 0.04 x code), TRIM0 = LSB
*   VDDA VDDLO                  supply, 1.62 to 1.98 V (TIAs and bias; LO buffers)
*   VSS                         ground
.subckt pudrx RF LOI_P LOI_N LOQ_P LOQ_N BBI_P BBI_N BBQ_P BBQ_N PD
+ TRIM0 TRIM1 TRIM2 TRIM3 VDDA VDDLO VSS
xcore RF BI_P BI_N BQ_P BQ_N BBI_P BBI_N BBI_P BBI_N
+ LO0 LO1 LO2 LO3 LO0B LO1B LO2B LO3B ICORE IREF VBP VBN VKEEP PD
+ VDDA VDDA_TI VDDA_R VSS pudrx_core
* Q-path TIA (schematic only): inputs BQ_P (phase 1) and BQ_N (phase 3)
xtiaq BQ_P BQ_N BBQ_P BBQ_N BBQ_P BBQ_N VBP VBN VKEEP PD VDDA_TQ VSS pudrx_tia
* LO buffers: AND-gated 25% phases with power-down gating
xlo LOI_P LOI_N LOQ_P LOQ_N PD LO0 LO1 LO2 LO3 LO0B LO1B LO2B LO3B VDDLO VSS pudrx_lobuf
* trim DAC: I_core in, I_ref out
xtrim ICORE IREF TRIM0 TRIM1 TRIM2 TRIM3 VDDA VSS pudrx_trim
* bench current probes (0 V)
vprobe_ti VDDA VDDA_TI 0
vprobe_tq VDDA VDDA_TQ 0
vprobe_r  VDDA VDDA_R 0
* Estimated capacitance of the lines outside the drawn core (about 0.1 fF/um of metal 2
* to 4 plus fringe): LO lines about 300 um from the buffers to the switches; baseband and
* bias lines about 400 um to the Q TIA; trim lines about 200 um; the RF line to the pad.
* They stay until the LO buffers, the Q TIA and the trim DAC are drawn.
cw_lo0  LO0  VSS 30f
cw_lo1  LO1  VSS 30f
cw_lo2  LO2  VSS 30f
cw_lo3  LO3  VSS 30f
cw_lo0b LO0B VSS 30f
cw_lo1b LO1B VSS 30f
cw_lo2b LO2B VSS 30f
cw_lo3b LO3B VSS 30f
cw_bqp  BQ_P VSS 40f
cw_bqn  BQ_N VSS 40f
cw_vbp  VBP  VSS 40f
cw_vbn  VBN  VSS 40f
cw_vkp  VKEEP VSS 40f
cw_icor ICORE VSS 20f
cw_iref IREF VSS 20f
cw_rf   RF   VSS 20f
.ends pudrx
