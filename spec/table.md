| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain, RF tone at f_LO, to differential I/Q baseband (extracted core) | at least 24 | 30.521 | dB | ff_hot | 30.521 | 32.696 | met on the schematic |
| DSB noise figure at 1 MHz baseband (TIA .noise with the mixer's baseband source, plus the ideal 4-phase folding penalty) | at most 10 | 5.9366 | dB | ss_hot | 4.4656 | 5.9366 | met on the schematic |
| Gain drop with a -6 dBm blocker at 21.65 MHz offset | at most 1 | 0.74067 | dB | ff_hot | 0.27666 | 0.74067 | met on the schematic |
| TIA quiescent current after trim (trim chosen at 27 C and 1.8 V), distance from nominal | at most 10 | 3.478 | % | ss_cold sample 5 | 0.044 | 3.478 | met on the schematic |
| Wake-up from power-down release: bias current within 2% and TIA output CM within 10 mV of final | at most 2 | 0.74352 | us | ss_hot | 0.41311 | 0.74352 | met on the schematic |
| Active power, LO running at 433 MHz | at most 30 | 22.174 | mW | tt | 22.174 | 22.174 | met on the schematic |
| Supply current in power-down, LO static | at most 10 | 1.0375 | uA | ff_hot | 1.0375 | 1.0375 | met on the schematic |
| TIA loop phase margin with the mixer's baseband source impedance (extracted core) | at least 45 | 103.14 | deg | ss_cold | 103.14 | 107.56 | met on the schematic |
| Bias start-up from a supply ramp with power-down released: bias current within 2% of final (extracted core) | at most 2 | 0.46615 | us | ss_cold | 0.1193 | 0.46615 | met on the schematic |
| Conversion gain of the real-number SystemVerilog model against the transistors | at most 1 |  | dB |  |  |  | not measured |
| Input match S11 with the LO tuned to 400, 433 and 470 MHz (extracted core) | at most -10 | -13.7 | dB | ss_hot f_lo=433000000.0 | -19.259 | -13.7 | met on the schematic (stretch) |
| Noise figure with a 0 dBm blocker at 21.65 MHz offset, from the model | at most 15 |  | dB |  |  |  | not measured (stretch) |
| Replica current after the supply-ramp start-up, against its nominal 180 uA at the corner's trim code | at most 10 | 1.5327 | % | ff_hot | 0.17406 | 1.5327 | met on the schematic |
| Replica current 20 us after power-down release, against its nominal 180 uA at the corner's trim code | at most 10 | 1.5327 | % | ff_hot | 0.17406 | 1.5327 | met on the schematic |
| Bias start-up from a supply ramp, 20 fixed-seed mismatch samples at ss_cold | at most 2 | 0.49278 | us | ss_cold sample 1 | 0.45273 | 0.49278 | met on the schematic |
| Replica current after start-up against nominal, 20 fixed-seed mismatch samples at ss_cold | at most 10 | 3.6668 | % | ss_cold sample 5 | 0.20067 | 3.6668 | met on the schematic |
| Wake-up from power-down release, 20 fixed-seed mismatch samples at ss_cold | at most 2 | 0.74371 | us | ss_cold sample 1 | 0.68304 | 0.74371 | met on the schematic |
| Replica current after wake against nominal, 20 fixed-seed mismatch samples at ss_cold | at most 10 | 3.6668 | % | ss_cold sample 5 | 0.20067 | 3.6668 | met on the schematic |
