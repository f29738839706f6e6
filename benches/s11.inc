* -----------------------------------------------------------------------------
* s11.inc  input match from the 0/180 deg tone pair
* -----------------------------------------------------------------------------
* Needs s11_cycles (the window, in LO periods) set before it. Only the differences
* between the two runs count, so LO feedthrough and upconverted offsets, which do
* not follow the tone, drop out (design review F4): Z_in = dV / dI at f_lo, at the
* RF pin. Where s11_lookback is set, settle_pct is the change of the I output
* difference between a window that far back and the 0 deg window.
.include preset.inc
.options klu
.control
set num_threads=1

* ---- windows ---------------------------------------------------------------
let m_f  = @vflo[dc]
let m_a1 = @vtset[dc]
let m_b1 = m_a1 + $s11_cycles / m_f
let m_a2 = 0.05e-6
let m_b2 = m_a2 + $s11_cycles / m_f
let m_m  = 1 / (20 * m_f)
set m_fs = "$&m_f"
set m_tm = "$&m_m"
set m_t1_0   = "$&m_a1"
set m_t2_0   = "$&m_b1"
set m_t1_180 = "$&m_a2"
set m_t2_180 = "$&m_b2"
save v(rf) i(vrfi) v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n) v(xdut.bi_p) v(xdut.bi_n) v(xdut.bq_p) v(xdut.bq_n) v(rfc)

* ---- operating point, held as it is for the first run ----------------------
alterparam lo_ss = 1
alterparam rf_ph = 0
reset
op
let m_h1 = v(bbi_p)
let m_h2 = v(bbi_n)
let m_h3 = v(bbq_p)
let m_h4 = v(bbq_n)
let m_h5 = v(xdut.bi_p)
let m_h6 = v(xdut.bi_n)
let m_h7 = v(xdut.bq_p)
let m_h8 = v(xdut.bq_n)
let m_h9 = v(rf)
let m_h10 = v(rfc)
alterparam pre_oip = $&m_h1
alterparam pre_oin = $&m_h2
alterparam pre_oqp = $&m_h3
alterparam pre_oqn = $&m_h4
alterparam pre_xip = $&m_h5
alterparam pre_xin = $&m_h6
alterparam pre_xqp = $&m_h7
alterparam pre_xqn = $&m_h8
alterparam pre_rf = $&m_h9
alterparam pre_rfc = $&m_h10

* ---- tone at 0 deg, then at 180 deg from the first run's state exchanged ---
foreach m_ph 0 180
  if $m_ph eq 0
    set m_t1 = $m_t1_0
    set m_t2 = $m_t2_0
  else
    set m_t1 = $m_t1_180
    set m_t2 = $m_t2_180
  end
  alterparam rf_ph = $m_ph
  reset
  tran 10p $m_t2 0 $m_tm
  rusage traniter tranpoints
  if $m_ph eq 0
    if $?s11_lookback
      let m_di = v(bbi_p) - v(bbi_n)
      let m_e1 = $m_t1 - $s11_lookback
      let m_e2 = $m_t2 - $s11_lookback
      set m_u1 = "$&m_e1"
      set m_u2 = "$&m_e2"
      meas tran m_dnow avg m_di from=$m_t1 to=$m_t2
      meas tran m_dthen avg m_di from=$m_u1 to=$m_u2
      let m_set = 100 * abs(m_dnow - m_dthen) / abs(m_dnow)
      set m_settle = "$&m_set"
    end
  end
* The window's DC comes off before the products. With the RF pin's DC (0.5 to
* 0.85 V) left in them, S11 at 470 MHz stepped by up to 0.3 dB as the window moved
* on by 0.1 us, with the baseband already settled.
  meas tran m_rf avg v(rf) from=$m_t1 to=$m_t2
  meas tran m_i0 avg i(vrfi) from=$m_t1 to=$m_t2
  let m_vc = (v(rf) - m_rf) * cos(2 * pi * $m_fs * time)
  let m_vs = (v(rf) - m_rf) * sin(2 * pi * $m_fs * time)
  let m_ic = (i(vrfi) - m_i0) * cos(2 * pi * $m_fs * time)
  let m_is = (i(vrfi) - m_i0) * sin(2 * pi * $m_fs * time)
  meas tran m_vr integ m_vc from=$m_t1 to=$m_t2
  meas tran m_vi integ m_vs from=$m_t1 to=$m_t2
  meas tran m_ir integ m_ic from=$m_t1 to=$m_t2
  meas tran m_ii integ m_is from=$m_t1 to=$m_t2
  meas tran m_ip avg v(bbi_p) from=$m_t1 to=$m_t2
  meas tran m_in avg v(bbi_n) from=$m_t1 to=$m_t2
  meas tran m_qp avg v(bbq_p) from=$m_t1 to=$m_t2
  meas tran m_qn avg v(bbq_n) from=$m_t1 to=$m_t2
  meas tran m_xip avg v(xdut.bi_p) from=$m_t1 to=$m_t2
  meas tran m_xin avg v(xdut.bi_n) from=$m_t1 to=$m_t2
  meas tran m_xqp avg v(xdut.bq_p) from=$m_t1 to=$m_t2
  meas tran m_xqn avg v(xdut.bq_n) from=$m_t1 to=$m_t2
  meas tran m_rfc avg v(rfc) from=$m_t1 to=$m_t2
  let m_w  = 2 / ($m_t2 - $m_t1)
  let m_vr = m_vr * m_w
  let m_vi = -m_vi * m_w
  let m_ir = m_ir * m_w
  let m_ii = -m_ii * m_w
  set m_vr_{$m_ph} = "$&m_vr"
  set m_vi_{$m_ph} = "$&m_vi"
  set m_ir_{$m_ph} = "$&m_ir"
  set m_ii_{$m_ph} = "$&m_ii"
  alterparam pre_oip = $&m_in
  alterparam pre_oin = $&m_ip
  alterparam pre_oqp = $&m_qn
  alterparam pre_oqn = $&m_qp
  alterparam pre_xip = $&m_xin
  alterparam pre_xin = $&m_xip
  alterparam pre_xqp = $&m_xqn
  alterparam pre_xqn = $&m_xqp
  alterparam pre_rf = $&m_rf
  alterparam pre_rfc = $&m_rfc
end

* ---- figures -----------------------------------------------------------------
let m_dvr = $m_vr_0 - $m_vr_180
let m_dvi = $m_vi_0 - $m_vi_180
let m_dir = $m_ir_0 - $m_ir_180
let m_dii = $m_ii_0 - $m_ii_180
let m_den = m_dir^2 + m_dii^2
let m_num = m_dvr^2 + m_dvi^2
* S11 is defined only where the current difference stands clear of what the
* tone-free residue of the exchanged start leaves (about 0.4 uA); with the
* -40 dBm tone it is about 2 x 60 uA. Floor 10 uA.
let s11_defined = (m_den gt 1e-10) * (m_num gt 0)
echo "s11_defined = $&s11_defined"
if s11_defined gt 0
  let zin_re = (m_dvr * m_dir + m_dvi * m_dii) / m_den
  let zin_im = (m_dvi * m_dir - m_dvr * m_dii) / m_den
  let m_g    = sqrt(((zin_re - 50)^2 + zin_im^2) / ((zin_re + 50)^2 + zin_im^2))
  let s11_db = 20 * log10(m_g)
  echo "s11_db = $&s11_db"
  echo "zin_re_ohm = $&zin_re"
  echo "zin_im_ohm = $&zin_im"
* the same Z_in seen from the source, through the DC block
  let m_xc   = zin_im - 1 / (2 * pi * $m_fs * @cdc[capacitance])
  let m_gs   = sqrt(((zin_re - 50)^2 + m_xc^2) / ((zin_re + 50)^2 + m_xc^2))
  let s11_src_db = 20 * log10(m_gs)
  echo "s11_src_db = $&s11_src_db"
end
if $?s11_lookback
  echo "settle_pct = $m_settle"
end
.endc
