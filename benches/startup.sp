* pudrx start-up bench: bias start-up from a supply ramp (row bias_startup; review F8)
* Both supplies ramp from 0 to vdd in 1 us, PD low, LO static, no RF. t_start_us is the
* last exit, after the ramp, of the replica current from +-2% of its value at 12 us.
* irep_err_pct: that final replica current against its nominal 180 uA at this corner's
* trim code, so that a bias parked in a wrong state fails even if it is steady.
* Gear integration: trapezoidal integration leaves a numerical two-step ringing of
* about 1% on the replica current after the bias's slew booster acts (design notes).
.include dut.inc
.include stimulus.inc
.include trim_search.inc
.control
set num_threads=1
alterparam ramp0 = 0
alterparam t_ramp = 1u
alterparam lo_run = 0
alterparam rf_on = 0
reset
save i(v.xdut.vprobe_r)
option method=gear
tran 5n 12u 0 20n
rusage traniter tranpoints
let s_ir = i(v.xdut.vprobe_r)
meas tran s_irf avg i(v.xdut.vprobe_r) from=11.5u to=12u
let s_k = vector(length(time))
let s_bad = (abs(s_ir - s_irf) gt 0.02 * abs(s_irf)) * (time gt 1u)
let s_last = vecmax(s_bad * s_k)
let s_n = length(time) - 1
let s_next = (s_last + 1) * (s_last lt s_n) + s_n * (s_last ge s_n)
let s_tx = time[$&s_next] - 1u
let t_start_us = s_tx * (s_last gt 0) * 1e6
let irep_err_pct = abs(s_irf - 180e-6) / 180e-6 * 100
let irep_final_ua = s_irf * 1e6
echo "t_start_us = $&t_start_us"
echo "irep_err_pct = $&irep_err_pct"
echo "irep_final_ua = $&irep_final_ua"
.endc
.end
