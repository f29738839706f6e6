* Wake-up measurement of the pudrx wake benches (wake.sp, wake_rf0.sp, wake_rfvdd.sp),
* after dut.inc, stimulus.inc and trim_search.inc and a control block that sets
* wake_pre (1: RF precharged during power-down), wake_vpre (the precharge as a share of
* VDD) and wake_tag (the figure's name between t_wake and _us).
* LO static, no RF; PD high for 20 us from a transient, then released; the run goes on
* for 20 us more. The wake time is the last exit, after the release, of the replica
* current from +-2 % and of each TIA output common mode (I and Q) from +-10 mV of their
* values 20 us later.
* Gear integration: trapezoidal integration leaves a numerical two-step ringing of
* about 1 % on the replica current after the bias's slew booster acts (design notes).
.control
set num_threads=1
alterparam pd0 = 1
alterparam pd1 = 0
alterparam t_rel = 20u
alterparam lo_run = 0
alterparam rf_on = 0
alterparam pre_on = $wake_pre
alterparam v_pre = $wake_vpre
reset
save i(v.xdut.vprobe_r) v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n)
option method=gear
tran 5n 40u 0 20n
rusage traniter tranpoints
let w_ir = i(v.xdut.vprobe_r)
let w_ci = (v(bbi_p) + v(bbi_n)) / 2
let w_cq = (v(bbq_p) + v(bbq_n)) / 2
meas tran w_irf avg i(v.xdut.vprobe_r) from=39.5u to=40u
meas tran w_cif avg w_ci from=39.5u to=40u
meas tran w_cqf avg w_cq from=39.5u to=40u
let w_k = vector(length(time))
let w_after = time gt 20u
let w_bad = ((abs(w_ir - w_irf) gt 0.02 * abs(w_irf)) + (abs(w_ci - w_cif) gt 10m) + (abs(w_cq - w_cqf) gt 10m)) gt 0
let w_last = vecmax(w_bad * w_after * w_k)
let w_n = length(time) - 1
let w_next = (w_last + 1) * (w_last lt w_n) + w_n * (w_last ge w_n)
let w_tx = time[$&w_next] - 20u
let w_t = w_tx * (w_last gt 0) * 1e6
let w_err = abs(w_irf - 180e-6) / 180e-6 * 100
let w_iua = w_irf * 1e6
echo "t_wake{$wake_tag}_us = $&w_t"
echo "irep_err{$wake_tag}_pct = $&w_err"
echo "irep_final{$wake_tag}_ua = $&w_iua"
echo "vcm_i_final{$wake_tag}_v = $&w_cif"
echo "vcm_q_final{$wake_tag}_v = $&w_cqf"
.endc
