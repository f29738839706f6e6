* pudrx wake bench: wake-up from power-down release (row wake_time), RF held by the keeper in power-down.
* Prints t_wake_us and irep_err_pct (the final replica current against its
* nominal 180 uA at this corner's trim code: a bias settled in a wrong state fails it);
* the measurement is benches/wake.inc.
.include dut.inc
.include stimulus.inc
.include trim_search.inc
.control
set wake_pre = 0
set wake_vpre = 0
set wake_tag = ""
.endc
.include wake.inc
.end
