| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain, RF tone at f_LO, to differential I/Q baseband (extracted core) | at least 24 | 30.476 | dB | ff_hot | 30.476 | 32.046 | met on the schematic |
| DSB noise figure at 1 MHz baseband (TIA .noise with the mixer's baseband source, plus the ideal 4-phase folding penalty) | at most 10 | 6.3237 | dB | ss_hot | 4.6625 | 6.3237 | met on the schematic |
| Gain drop with a -6 dBm blocker at 21.65 MHz offset | at most 1 | 0.56528 | dB | ff_hot | 0.19414 | 0.56528 | met on the schematic |
| TIA quiescent current after trim (trim chosen at 27 C and 1.8 V), distance from nominal | at most 10 | 4.303 | % | ss_cold sample 10 | 0.039 | 4.303 | met on the schematic |
| Wake-up from power-down release: bias current within 2% and TIA output CM within 10 mV of final | at most 2 | 0.90261 | us | ss_hot | 0.51283 | 0.90261 | met on the schematic |
| Active power, LO running at 433 MHz | at most 30 | 23.017 | mW | tt | 23.017 | 23.017 | met on the schematic |
| Supply current in power-down, LO static | at most 10 | 2.1815 | uA | ff_hot | 2.1815 | 2.1815 | met on the schematic |
| TIA loop phase margin with the mixer's baseband source impedance (extracted core) | at least 45 | 102.6 | deg | ss_cold | 102.6 | 107.38 | met on the schematic |
| Bias start-up from a supply ramp with power-down released: bias current within 2% of final (extracted core) | at most 2 | 0.48859 | us | ss_cold | 0.18982 | 0.48859 | met on the schematic |
| Conversion gain of the real-number SystemVerilog model against the transistors | at most 1 | 0.3029 | dB | ss_hot | 0.2006 | 0.3029 | met on the schematic |
| Input match S11 with the LO tuned to 400, 433 and 470 MHz (extracted core) | at most -10 | -10.081 | dB | ss_hot f_lo=470000000.0 | -15.87 | -10.081 | met on the schematic (stretch) |
| Noise figure with a 0 dBm blocker at 21.65 MHz offset, from the model | at most 15 | 5.898 | dB | ss_hot | 4.195 | 5.898 | met on the schematic (stretch) |
| Replica current after the supply-ramp start-up, against its nominal 180 uA at the corner's trim code | at most 10 | 1.536 | % | ff_hot | 0.17178 | 1.536 | met on the schematic |
| Replica current 20 us after power-down release, against its nominal 180 uA at the corner's trim code | at most 10 | 1.536 | % | ff_hot | 0.17178 | 1.536 | met on the schematic |
| Bias start-up from a supply ramp, 20 fixed-seed mismatch samples at ss_cold | at most 2 | 0.52713 | us | ss_cold sample 8 | 0.46564 | 0.52713 | met on the schematic |
| Replica current after start-up against nominal, 20 fixed-seed mismatch samples at ss_cold | at most 10 | 4.1131 | % | ss_cold sample 10 | 0.24333 | 4.1131 | met on the schematic |
| Wake-up from power-down release, 20 fixed-seed mismatch samples at ss_cold | at most 2 | 0.85449 | us | ss_cold sample 8 | 0.74729 | 0.85449 | met on the schematic |
| Replica current after wake against nominal, 20 fixed-seed mismatch samples at ss_cold | at most 10 | 4.1131 | % | ss_cold sample 10 | 0.24333 | 4.1131 | met on the schematic |
| Wake-up from power-down release with RF precharged to 0 V during power-down | at most 2 | 1.0082 | us | ss_hot | 0.59127 | 1.0082 | met on the schematic |
| Wake-up from power-down release with RF precharged to VDD during power-down | at most 2 | 0.8789 | us | ss_hot | 0.52292 | 0.8789 | met on the schematic |
| Gain drop with a -6 dBm blocker at 21.65 MHz offset, 5 fixed-seed mismatch samples at ff_hot | at most 1 | 0.56095 | dB | ff_hot sample 1 | 0.53542 | 0.56095 | met on the schematic |
| Smallest gap between adjacent LO phases at the switch gates, at the switches' conduction levels | at least 5 | 41.148 | ps | ff_hot | 41.148 | 139.58 | met on the schematic |
| Smallest gap between adjacent LO phases at the switch conduction levels, 20 fixed-seed mismatch samples | at least 5 | 40.639 | ps | ff_hot sample 10 | 40.639 | 41.546 | met on the schematic |
| Settling of the s11 bench: change of the tone's I baseband output over the 0.4 us before the S11 window | at most 2 | 0.6621 | % | ss_cold f_lo=433000000.0 | 0.016261 | 0.6621 | met on the schematic |
| Blocker 1 dB compression point of the real-number model, blocker at 21.65 MHz offset, its parameters from quick block runs at the corner | at least -6 | -4.611 | dBm | ff_hot | -4.611 | -4.611 | met on the schematic |
