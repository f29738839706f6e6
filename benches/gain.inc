* -----------------------------------------------------------------------------
* gain.inc  conversion gain from the 0/180 deg tone pair
* -----------------------------------------------------------------------------
* Shared by the gain bench and the transistor side of the model bench. KLU is
* the default step control's solver here: against Sparse 1.3 the gains moved at
* most 0.06 dB over the corners. A charge tolerance of 1e-13 C moved the
* blocker's drop by 0.4 dB (design notes), so the tolerances stay at default.
.include preset.inc
.options klu
.control
set num_threads=1

* ---- windows ---------------------------------------------------------------
let g_f   = @vflo[dc]
let g_v   = @vvsrf[dc]
let g_a1  = @vtset[dc]
let g_b1  = g_a1 + 20 / g_f
let g_a2  = 0.05e-6
let g_c2  = g_a2 + 10 / g_f
let g_b2  = g_a2 + 20 / g_f
let g_m   = 1 / (20 * g_f)
set g_vs  = "$&g_v"
set g_t1  = "$&g_a1"
set g_t2  = "$&g_b1"
set g_t3  = "$&g_a2"
set g_t4  = "$&g_b2"
set g_t5  = "$&g_c2"
set g_tm  = "$&g_m"
save v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n) v(xdut.bi_p) v(xdut.bi_n) v(xdut.bq_p) v(xdut.bq_n) v(rf) v(rfc)

* ---- tone at 0 deg, from the operating point --------------------------------
alterparam lo_ss = 1
alterparam rf_ph = 0
reset
op
let g_h1 = v(bbi_p)
let g_h2 = v(bbi_n)
let g_h3 = v(bbq_p)
let g_h4 = v(bbq_n)
let g_h5 = v(xdut.bi_p)
let g_h6 = v(xdut.bi_n)
let g_h7 = v(xdut.bq_p)
let g_h8 = v(xdut.bq_n)
let g_h9 = v(rf)
let g_h10 = v(rfc)
alterparam pre_oip = $&g_h1
alterparam pre_oin = $&g_h2
alterparam pre_oqp = $&g_h3
alterparam pre_oqn = $&g_h4
alterparam pre_xip = $&g_h5
alterparam pre_xin = $&g_h6
alterparam pre_xqp = $&g_h7
alterparam pre_xqn = $&g_h8
alterparam pre_rf = $&g_h9
alterparam pre_rfc = $&g_h10
reset
tran 10p $g_t2 0 $g_tm
rusage traniter tranpoints
meas tran g_ip avg v(bbi_p) from=$g_t1 to=$g_t2
meas tran g_in avg v(bbi_n) from=$g_t1 to=$g_t2
meas tran g_qp avg v(bbq_p) from=$g_t1 to=$g_t2
meas tran g_qn avg v(bbq_n) from=$g_t1 to=$g_t2
meas tran g_xip avg v(xdut.bi_p) from=$g_t1 to=$g_t2
meas tran g_xin avg v(xdut.bi_n) from=$g_t1 to=$g_t2
meas tran g_xqp avg v(xdut.bq_p) from=$g_t1 to=$g_t2
meas tran g_xqn avg v(xdut.bq_n) from=$g_t1 to=$g_t2
meas tran g_rf avg v(rf) from=$g_t1 to=$g_t2
meas tran g_rfc avg v(rfc) from=$g_t1 to=$g_t2
let g_di = g_ip - g_in
let g_dq = g_qp - g_qn
set g_di0 = "$&g_di"
set g_dq0 = "$&g_dq"

* ---- tone at 180 deg, from the first run's state, pairs exchanged ----------
alterparam pre_oip = $&g_in
alterparam pre_oin = $&g_ip
alterparam pre_oqp = $&g_qn
alterparam pre_oqn = $&g_qp
alterparam pre_xip = $&g_xin
alterparam pre_xin = $&g_xip
alterparam pre_xqp = $&g_xqn
alterparam pre_xqn = $&g_xqp
alterparam pre_rf = $&g_rf
alterparam pre_rfc = $&g_rfc
alterparam rf_ph = 180
reset
tran 10p $g_t4 0 $g_tm
rusage traniter tranpoints
meas tran g_ip avg v(bbi_p) from=$g_t3 to=$g_t4
meas tran g_in avg v(bbi_n) from=$g_t3 to=$g_t4
meas tran g_qp avg v(bbq_p) from=$g_t3 to=$g_t4
meas tran g_qn avg v(bbq_n) from=$g_t3 to=$g_t4
meas tran g_w1 avg v(bbi_p) from=$g_t3 to=$g_t5
meas tran g_w2 avg v(bbi_n) from=$g_t3 to=$g_t5
meas tran g_w3 avg v(bbi_p) from=$g_t5 to=$g_t4
meas tran g_w4 avg v(bbi_n) from=$g_t5 to=$g_t4

* ---- figures -----------------------------------------------------------------
let g_dvi          = ($g_di0 - (g_ip - g_in)) / 2
let g_dvq          = ($g_dq0 - (g_qp - g_qn)) / 2
let conv_gain_db   = 20 * log10(2 * sqrt(g_dvi^2 + g_dvq^2) / $g_vs)
let vcm_v          = (g_ip + g_in + g_qp + g_qn) / 4
let dvi_mv         = g_dvi * 1e3
let dvq_mv         = g_dvq * 1e3
let drift_pct      = 100 * ((g_w3 - g_w4) - (g_w1 - g_w2)) / $g_di0
echo "conv_gain_db = $&conv_gain_db"
echo "vcm_v = $&vcm_v"
echo "dvi_mv = $&dvi_mv"
echo "dvq_mv = $&dvq_mv"
echo "drift_pct = $&drift_pct"

* ---- switch resistance: phase 0 held on, LO and tone stopped ----------------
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
