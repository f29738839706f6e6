* pudrx gain bench: conversion gain (row conv_gain), V_CM and R_sw (review F1, F5); the
* rest of the DC stack comes from the dcstack bench
* The RF tone (-40 dBm available) sits at f_lo, phased to the centre of the phase-0 window.
* Two runs, tone at 0 and 180 deg; the outputs are averaged over the last 100 LO cycles
* after t_settle (0.5 us, the settling study in the README); dV = (V(0) - V(180)) / 2 cancels DC offsets, and
* CG = 20 log10(2 sqrt(dV_I^2 + dV_Q^2) / V_s) from the matched port voltage V_s / 2.
* R_sw: phase 0 held on, a small-signal current into RF, (V(RF) - V(BI_P)) / I.
.include dut.inc
.include stimulus.inc
.include trim_search.inc
* the measurement (shared with the model bench)
.include gain.inc
.end
