* pudrx_core: the drawn core of pudrx (architecture: Cells, files and sign-off).
* The mixer's four switches, the I-path TIA (both halves) and the bias block with its
* replica. The I TIA and the replica have supply ports of their own (VDDA_TI, VDDA_R) so
* that their currents can be read on the extracted core; the top joins them to VDDA.
* The I TIA's feedback networks end on FBI_P/FBI_N, which the top joins to BBI_P/BBI_N:
* the loop bench opens the TIA loop there (Tian probe).
*
* Ports
*   RF                     in   RF pin, DC at V_CM (switch side of the application's DC block)
*   BI_P BI_N BQ_P BQ_N    io   mixer baseband nodes (TIA inputs); BQ_* go to the Q TIA
*   BBI_P BBI_N            out  I TIA outputs (inverter drains)
*   FBI_P FBI_N            in   output ends of the I TIA's R_F || C_F (join to BBI_P/BBI_N)
*   LO0..LO3, LO0B..LO3B   in   switch gate drives from pudrx_lobuf (phase k: NMOS, PMOS)
*   ICORE                  io   I_core sunk from the trim DAC's input
*   IREF                   io   4 x I_ref sourced by the trim DAC (into four VBN units)
*   VBP VBN VKEEP          out  bias lines to the Q TIA
*   PD                     in   1 = power-down
*   VDDA VDDA_TI VDDA_R    supply (bias, I TIA, replica); VSS ground
.subckt pudrx_core RF BI_P BI_N BQ_P BQ_N BBI_P BBI_N FBI_P FBI_N
+ LO0 LO1 LO2 LO3 LO0B LO1B LO2B LO3B ICORE IREF VBP VBN VKEEP PD
+ VDDA VDDA_TI VDDA_R VSS
* 4-phase passive mixer: phase 0 -> BI_P, 1 -> BQ_P, 2 -> BI_N, 3 -> BQ_N
xmix RF BI_P BQ_P BI_N BQ_N LO0 LO1 LO2 LO3 LO0B LO1B LO2B LO3B VDDA VSS pudrx_mixer
* I-path TIA: inputs BI_P/BI_N, outputs BBI_P/BBI_N
xtiai BI_P BI_N BBI_P BBI_N FBI_P FBI_N VBP VBN VKEEP PD VDDA_TI VSS pudrx_tia
* reference, start-up, replica loop, keeper, power-down
xbias ICORE IREF VBP VBN VKEEP RF PD VDDA VDDA_R VSS pudrx_bias
.ends pudrx_core
