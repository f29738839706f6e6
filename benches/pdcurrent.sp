* pudrx power-down bench: supply current in power-down (row pd_current)
* PD high, LO static (all clocks low), no RF; from a transient (an operating point can
* settle somewhere else unnoticed): i_pd_ua = mean(I(VDDA) + I(VDDLO)) from 10 to 12 us.
* Gear integration: trapezoidal integration leaves a numerical two-step ringing of
* about 1% on the replica current after the bias's slew booster acts (design notes).
.include dut.inc
.include stimulus.inc
.include trim_search.inc
.control
set num_threads=1
alterparam pd0 = 1
alterparam pd1 = 1
alterparam lo_run = 0
alterparam rf_on = 0
reset
save i(vdda) i(vddlo)
option method=gear
tran 10n 12u 0 50n
rusage traniter tranpoints
meas tran d_ia avg i(vdda) from=10u to=12u
meas tran d_il avg i(vddlo) from=10u to=12u
let i_pd_ua = -(d_ia + d_il) * 1e6
let i_pd_vdda_ua = -d_ia * 1e6
let i_pd_vddlo_ua = -d_il * 1e6
echo "i_pd_ua = $&i_pd_ua"
echo "i_pd_vdda_ua = $&i_pd_vdda_ua"
echo "i_pd_vddlo_ua = $&i_pd_vddlo_ua"
.endc
.end
