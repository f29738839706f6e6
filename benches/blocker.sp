* pudrx blocker bench: gain drop with a -6 dBm blocker at f_lo + 21.65 MHz
* -----------------------------------------------------------------------------
* blocker.sp  gain drop under the 21.65 MHz blocker
* -----------------------------------------------------------------------------
* The gain is read as in the gain bench, once without and once with the blocker,
* each output averaged over the last 100 LO cycles (5 blocker beat periods). All
* four runs start from the operating point and read after 0.25 us. The gains
* settle alike, so the drop needs less settling than the gain itself (0.04 dB
* low against 0.5 us at ff_hot), and the blocker's own start transient is the
* same in the 0 and 180 deg runs. A 180 deg run started from the 0 deg run's
* mirrored state read the drop 0.04 to 0.07 dB low, because the rail VDDT that the
* blocker moves is not among the preset nodes (design notes).
.include dut.inc
.include stimulus.inc
.include trim_search.inc
.options klu
.control
set num_threads=1
alterparam t_settle = 0.25u
reset
let b_f = @vflo[dc]
let b_v = @vvsrf[dc]
let b_a = @vtset[dc]
let b_b = b_a + 100 / b_f
let b_m = 1 / (20 * b_f)
set b_vs = "$&b_v"
set b_t1 = "$&b_a"
set b_t2 = "$&b_b"
set b_tm = "$&b_m"
save v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n)
foreach b_on 0 1
  alterparam blk_on = $b_on
  foreach b_ph 0 180
    alterparam rf_ph = $b_ph
    reset
    tran 10p $b_t2 0 $b_tm
    rusage traniter tranpoints
    meas tran b_ip avg v(bbi_p) from=$b_t1 to=$b_t2
    meas tran b_in avg v(bbi_n) from=$b_t1 to=$b_t2
    meas tran b_qp avg v(bbq_p) from=$b_t1 to=$b_t2
    meas tran b_qn avg v(bbq_n) from=$b_t1 to=$b_t2
    let b_di = b_ip - b_in
    let b_dq = b_qp - b_qn
    set b_di_{$b_on}_{$b_ph} = "$&b_di"
    set b_dq_{$b_on}_{$b_ph} = "$&b_dq"
  end
end
let b_i0 = ($b_di_0_0 - $b_di_0_180) / 2
let b_q0 = ($b_dq_0_0 - $b_dq_0_180) / 2
let b_i1 = ($b_di_1_0 - $b_di_1_180) / 2
let b_q1 = ($b_dq_1_0 - $b_dq_1_180) / 2
let cg_db = 20 * log10(2 * sqrt(b_i0^2 + b_q0^2) / $b_vs)
let cg_blk_db = 20 * log10(2 * sqrt(b_i1^2 + b_q1^2) / $b_vs)
let gain_drop_db = cg_db - cg_blk_db
echo "cg_db = $&cg_db"
echo "cg_blk_db = $&cg_blk_db"
echo "gain_drop_db = $&gain_drop_db"
.endc
.end
