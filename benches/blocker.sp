* pudrx blocker bench: gain drop with a -6 dBm blocker at f_lo + 21.65 MHz
* (row blocker_gain_drop). The conversion gain is measured as in the gain bench (tone at
* f_lo, -40 dBm, runs at 0 and 180 deg, outputs averaged over 100 LO cycles), once without
* and once with the blocker; 100 LO cycles are 5 blocker beat periods, so the average holds
* no blocker term. gain_drop_db = CG without - CG with. The window starts after 0.25 us:
* both gains settle alike, so their difference needs less settling than the gain itself
* (the drop after 0.5 / 0.25 us, Sparse solver: 0.236 / 0.227 dB at tt, 0.602 / 0.562 dB at
* ff_hot, the corner nearest the limit: 0.04 dB low there against 0.4 dB of margin; README:
* Simulation cost).
.include dut.inc
.include stimulus.inc
.include trim_search.inc
* ngspice's default step control, with the KLU solver (the same equations; at tt the gain
* moved by -0.02 dB and S11 by 0.05 dB against Sparse 1.3, for about a tenth less time;
* over the corners the gains moved at most 0.06 dB and S11 up to 0.6 dB, at ss_cold).
* A charge tolerance of 1e-13 C took 41 % fewer iterations but moved the blocker's gain
* drop at ss_hot from 0.21 to 0.65 dB and S11 at tt by 1.6 dB (design notes).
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
