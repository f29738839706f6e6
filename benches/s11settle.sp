* pudrx input-match settling probe
* -----------------------------------------------------------------------------
* s11settle.sp  S11 against the settling before its window
* -----------------------------------------------------------------------------
* One 0 deg run from the operating point to 2 us; at each window start below, a
* 180 deg run from that window's state exchanged, and S11 as the s11 bench
* forms it. Prints s11_db_NS, s11_src_db_NS and di_mv_NS (I output difference)
* for each start NS in ns. s_shift moves every window by that many LO periods;
* s_keepdc = 1 leaves the window's DC in the phasor products, as the s11 bench had it
* before it took the DC off.
.include dut.inc
.include stimulus.inc
.include trim_search.inc
.include preset.inc
.options klu
.param s_shift = 0 s_keepdc = 0
vshift SHIFT 0 {s_shift}
vkeepdc KEEPDC 0 {s_keepdc}
.control
set num_threads=1

* ---- window starts (ns) and the run's end ------------------------------------
set s_starts = ( 400 600 800 900 1000 1200 1600 2000 )
let m_f  = @vflo[dc]
let m_w  = 20 / m_f
let m_m  = 1 / (20 * m_f)
let m_xc = 1 / (2 * pi * m_f * @cdc[capacitance])
let m_sh = @vshift[dc] / m_f
let m_kd = 1 - @vkeepdc[dc]
let m_end = 2.0e-6 + m_w + m_sh
set m_fs = "$&m_f"
set m_tm = "$&m_m"
set m_ws = "$&m_w"
set m_xs = "$&m_xc"
set m_te = "$&m_end"
set m_shs = "$&m_sh"
set m_kds = "$&m_kd"
save v(rf) i(vrfi) v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n) v(xdut.bi_p) v(xdut.bi_n) v(xdut.bq_p) v(xdut.bq_n) v(rfc)

* ---- tone at 0 deg from the operating point ------------------------------------
alterparam lo_ss = 1
alterparam rf_ph = 0
reset
op
let h1 = v(bbi_p)
let h2 = v(bbi_n)
let h3 = v(bbq_p)
let h4 = v(bbq_n)
let h5 = v(xdut.bi_p)
let h6 = v(xdut.bi_n)
let h7 = v(xdut.bq_p)
let h8 = v(xdut.bq_n)
let h9 = v(rf)
let h10 = v(rfc)
alterparam pre_oip = $&h1
alterparam pre_oin = $&h2
alterparam pre_oqp = $&h3
alterparam pre_oqn = $&h4
alterparam pre_xip = $&h5
alterparam pre_xin = $&h6
alterparam pre_xqp = $&h7
alterparam pre_xqn = $&h8
alterparam pre_rf = $&h9
alterparam pre_rfc = $&h10
reset
tran 10p $m_te 0 $m_tm
rusage traniter tranpoints
set zplot = $curplot

* ---- each window start: its phasors, then the 180 deg run from its state -------
let m_a2 = 0.05e-6 + $m_shs
let m_b2 = m_a2 + $m_ws
set m_u1 = "$&m_a2"
set m_u2 = "$&m_b2"
foreach m_ns $s_starts
  setplot $zplot
  let m_a = $m_ns * 1e-9 + $m_shs
  let m_b = m_a + $m_ws
  set m_t1 = "$&m_a"
  set m_t2 = "$&m_b"
  meas tran a_rf avg v(rf) from=$m_t1 to=$m_t2
  meas tran a_i0 avg i(vrfi) from=$m_t1 to=$m_t2
  let a_vc = (v(rf) - $m_kds * a_rf) * cos(2 * pi * $m_fs * time)
  let a_vs = (v(rf) - $m_kds * a_rf) * sin(2 * pi * $m_fs * time)
  let a_ic = (i(vrfi) - $m_kds * a_i0) * cos(2 * pi * $m_fs * time)
  let a_is = (i(vrfi) - $m_kds * a_i0) * sin(2 * pi * $m_fs * time)
  meas tran a_vr integ a_vc from=$m_t1 to=$m_t2
  meas tran a_vi integ a_vs from=$m_t1 to=$m_t2
  meas tran a_ir integ a_ic from=$m_t1 to=$m_t2
  meas tran a_ii integ a_is from=$m_t1 to=$m_t2
  meas tran a_ip avg v(bbi_p) from=$m_t1 to=$m_t2
  meas tran a_in avg v(bbi_n) from=$m_t1 to=$m_t2
  meas tran a_qp avg v(bbq_p) from=$m_t1 to=$m_t2
  meas tran a_qn avg v(bbq_n) from=$m_t1 to=$m_t2
  meas tran a_xip avg v(xdut.bi_p) from=$m_t1 to=$m_t2
  meas tran a_xin avg v(xdut.bi_n) from=$m_t1 to=$m_t2
  meas tran a_xqp avg v(xdut.bq_p) from=$m_t1 to=$m_t2
  meas tran a_xqn avg v(xdut.bq_n) from=$m_t1 to=$m_t2
  meas tran a_rfc avg v(rfc) from=$m_t1 to=$m_t2
  set r_vr = "$&a_vr"
  set r_vi = "$&a_vi"
  set r_ir = "$&a_ir"
  set r_ii = "$&a_ii"
  let a_di = (a_ip - a_in) * 1e3
  echo "di_mv_$m_ns = $&a_di"
  alterparam pre_oip = $&a_in
  alterparam pre_oin = $&a_ip
  alterparam pre_oqp = $&a_qn
  alterparam pre_oqn = $&a_qp
  alterparam pre_xip = $&a_xin
  alterparam pre_xin = $&a_xip
  alterparam pre_xqp = $&a_xqn
  alterparam pre_xqn = $&a_xqp
  alterparam pre_rf = $&a_rf
  alterparam pre_rfc = $&a_rfc
  alterparam rf_ph = 180
  reset
  tran 10p $m_u2 0 $m_tm
  meas tran b_rf avg v(rf) from=$m_u1 to=$m_u2
  meas tran b_i0 avg i(vrfi) from=$m_u1 to=$m_u2
  let b_vc = (v(rf) - $m_kds * b_rf) * cos(2 * pi * $m_fs * time)
  let b_vs = (v(rf) - $m_kds * b_rf) * sin(2 * pi * $m_fs * time)
  let b_ic = (i(vrfi) - $m_kds * b_i0) * cos(2 * pi * $m_fs * time)
  let b_is = (i(vrfi) - $m_kds * b_i0) * sin(2 * pi * $m_fs * time)
  meas tran b_vr integ b_vc from=$m_u1 to=$m_u2
  meas tran b_vi integ b_vs from=$m_u1 to=$m_u2
  meas tran b_ir integ b_ic from=$m_u1 to=$m_u2
  meas tran b_ii integ b_is from=$m_u1 to=$m_u2

* Z_in at the RF pin, and seen from the source through the DC block
  let d_vr = $r_vr - b_vr
  let d_vi = b_vi - $r_vi
  let d_ir = $r_ir - b_ir
  let d_ii = b_ii - $r_ii
  let d_den = d_ir^2 + d_ii^2
  let z_re = (d_vr * d_ir + d_vi * d_ii) / d_den
  let z_im = (d_vi * d_ir - d_vr * d_ii) / d_den
  let g_pin = sqrt(((z_re - 50)^2 + z_im^2) / ((z_re + 50)^2 + z_im^2))
  let g_src = sqrt(((z_re - 50)^2 + (z_im - $m_xs)^2) / ((z_re + 50)^2 + (z_im - $m_xs)^2))
  let s_pin = 20 * log10(g_pin)
  let s_src = 20 * log10(g_src)
  echo "s11_db_$m_ns = $&s_pin"
  echo "s11_src_db_$m_ns = $&s_src"
  destroy
end
.endc
.end
