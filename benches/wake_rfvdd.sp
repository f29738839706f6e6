* pudrx wake bench: wake-up with RF precharged to VDD during power-down (design review F7).
* Prints t_wake_rfvdd_us and irep_err_rfvdd_pct (the final replica current against its
* nominal 180 uA at this corner's trim code: a bias settled in a wrong state fails it);
* the measurement is benches/wake.inc.
.include dut.inc
.include stimulus.inc
.include trim_search.inc
.control
set wake_pre = 1
set wake_vpre = 1
set wake_tag = "_rfvdd"
.endc
.include wake.inc
.end
