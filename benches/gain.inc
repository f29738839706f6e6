* Conversion-gain measurement of pudrx (gain bench, and the transistor side of the model
* bench, scripts/model.py), after stimulus.inc, the receiver and trim_search.inc: the RF
* tone at f_lo, runs at 0 and 180 deg, outputs averaged over the last 100 LO cycles after
* t_settle; prints conv_gain_db, vcm_v, dvi_mv, dvq_mv, then R_sw of phase 0 (rsw_ohm).
* ngspice's default step control, with the KLU solver (the same equations; at tt the gain
* moved by -0.02 dB and S11 by 0.05 dB against Sparse 1.3, for about a tenth less time;
* over the corners the gains moved at most 0.06 dB and S11 up to 0.6 dB, at ss_cold).
* A charge tolerance of 1e-13 C took 41 % fewer iterations but moved the blocker's gain
* drop at ss_hot from 0.21 to 0.65 dB and S11 at tt by 1.6 dB (design notes).
.options klu
.control
set num_threads=1
let g_f = @vflo[dc]
let g_v = @vvsrf[dc]
let g_a = @vtset[dc]
let g_b = g_a + 100 / g_f
let g_m = 1 / (20 * g_f)
set g_vs = "$&g_v"
set g_t1 = "$&g_a"
set g_t2 = "$&g_b"
set g_tm = "$&g_m"
save v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n)
* tone at 0 deg
alterparam rf_ph = 0
reset
tran 10p $g_t2 0 $g_tm
meas tran g_ip avg v(bbi_p) from=$g_t1 to=$g_t2
meas tran g_in avg v(bbi_n) from=$g_t1 to=$g_t2
meas tran g_qp avg v(bbq_p) from=$g_t1 to=$g_t2
meas tran g_qn avg v(bbq_n) from=$g_t1 to=$g_t2
let g_di = g_ip - g_in
let g_dq = g_qp - g_qn
set g_di0 = "$&g_di"
set g_dq0 = "$&g_dq"
* tone at 180 deg
alterparam rf_ph = 180
reset
tran 10p $g_t2 0 $g_tm
meas tran g_ip avg v(bbi_p) from=$g_t1 to=$g_t2
meas tran g_in avg v(bbi_n) from=$g_t1 to=$g_t2
meas tran g_qp avg v(bbq_p) from=$g_t1 to=$g_t2
meas tran g_qn avg v(bbq_n) from=$g_t1 to=$g_t2
let g_dvi = ($g_di0 - (g_ip - g_in)) / 2
let g_dvq = ($g_dq0 - (g_qp - g_qn)) / 2
let conv_gain_db = 20 * log10(2 * sqrt(g_dvi^2 + g_dvq^2) / $g_vs)
let vcm_v = (g_ip + g_in + g_qp + g_qn) / 4
let dvi_mv = g_dvi * 1e3
let dvq_mv = g_dvq * 1e3
echo "conv_gain_db = $&conv_gain_db"
echo "vcm_v = $&vcm_v"
echo "dvi_mv = $&dvi_mv"
echo "dvq_mv = $&dvq_mv"
* switch resistance: phase 0 held on, LO and tone stopped
alterparam lo_run = 0
alterparam ip_dc = 1
alterparam qn_dc = 1
alterparam rf_on = 0
alterparam rsw_ac = 1
reset
op
let dc_vx = v(xdut.bi_p)
let dc_vy = v(bbi_p)
echo "vcm_in_v = $&dc_vx"
echo "vcm_out_v = $&dc_vy"
ac lin 1 1e3 1e3
let rsw_ohm = mag(v(rf) - v(xdut.bi_p))
echo "rsw_ohm = $&rsw_ohm"
.endc
