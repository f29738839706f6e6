* pudrx wake bench: wake-up from power-down release (row wake_time; review F7, F8)
* LO static, no RF; PD high for 20 us from a transient, then released; the run goes on for
* 20 us more. t_wake_us is the last exit, after the release, of the replica current from
* +-2% and of each TIA output common mode (I and Q) from +-10 mV of their values 20 us
* later. The same is printed with RF precharged to 0 V and to VDD during power-down
* (t_wake_rf0_us, t_wake_rfvdd_us). irep_err_pct: the final replica current against its
* nominal 180 uA at this corner's trim code (a bias settled in a wrong state fails it).
* Gear integration: trapezoidal integration leaves a numerical two-step ringing of
* about 1% on the replica current after the bias's slew booster acts (design notes).
.include dut.inc
.include stimulus.inc
.include trim_search.inc
.control
set num_threads=1
alterparam pd0 = 1
alterparam pd1 = 0
alterparam t_rel = 20u
alterparam lo_run = 0
alterparam rf_on = 0
foreach w_case 0 1 2
  if $w_case eq 0
    alterparam pre_on = 0
  end
  if $w_case eq 1
    alterparam pre_on = 1
    alterparam v_pre = 0
  end
  if $w_case eq 2
    alterparam pre_on = 1
    alterparam v_pre = 1
  end
  reset
  save i(v.xdut.vprobe_r) v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n)
  option method=gear
  tran 5n 40u 0 20n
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
  set w_t_{$w_case} = "$&w_t"
  if $w_case eq 0
    let w_err = abs(w_irf - 180e-6) / 180e-6 * 100
    let w_iua = w_irf * 1e6
    let w_cmi = w_cif
    let w_cmq = w_cqf
    set w_err = "$&w_err"
    set w_iua = "$&w_iua"
    set w_cmi = "$&w_cmi"
    set w_cmq = "$&w_cmq"
  end
end
echo "t_wake_us = $w_t_0"
echo "t_wake_rf0_us = $w_t_1"
echo "t_wake_rfvdd_us = $w_t_2"
echo "irep_err_pct = $w_err"
echo "irep_final_ua = $w_iua"
echo "vcm_i_final_v = $w_cmi"
echo "vcm_q_final_v = $w_cmq"
.endc
.end
