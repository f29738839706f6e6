* pudrx wake bench: wake-up with RF precharged to 0 V during power-down (design review F7).
* Prints t_wake_rf0_us and irep_err_rf0_pct (the final replica current against its
* nominal 180 uA at this corner's trim code: a bias settled in a wrong state fails it);
* the measurement is benches/wake.inc.
.include dut.inc
.include stimulus.inc
.include trim_search.inc
.control
set wake_pre = 1
set wake_vpre = 0
set wake_tag = "_rf0"
.endc
.include wake.inc
.end
