* pudrx input-match bench: S11 at f_lo (stretch row s11; review F4)
* The RF tone at f_lo runs at 0 and 180 deg; after 1 us the RF pin's voltage and the
* current into it (through the DC block) are resolved at f_lo over 100 LO cycles. Only
* the differences between the two runs count, so LO feedthrough and upconverted offsets,
* which do not change sign with the tone, drop out: Z_in = dV / dI,
* s11_db = 20 log10 |(Z_in - 50) / (Z_in + 50)|. With no tone, dV and dI are zero and
* S11 is undefined.
.include dut.inc
.include stimulus.inc
.include trim_search.inc
.control
set num_threads=1
let m_f = @vflo[dc]
let m_a = 1e-6
let m_b = 1e-6 + 100 / m_f
let m_s = 1 / (64 * m_f)
set m_f = "$&m_f"
set m_t1 = "$&m_a"
set m_t2 = "$&m_b"
set m_ts = "$&m_s"
foreach m_ph 0 180
  alterparam rf_ph = $m_ph
  reset
  save v(rf) i(vrfi)
  tran $m_ts $m_t2 $m_t1 $m_ts
  linearize v(rf) i(vrfi)
  let m_c = cos(2 * pi * $m_f * time)
  let m_sn = sin(2 * pi * $m_f * time)
  let m_vr = 2 * mean(v(rf) * m_c)
  let m_vi = -2 * mean(v(rf) * m_sn)
  let m_ir = 2 * mean(i(vrfi) * m_c)
  let m_ii = -2 * mean(i(vrfi) * m_sn)
  set m_vr_{$m_ph} = "$&m_vr"
  set m_vi_{$m_ph} = "$&m_vi"
  set m_ir_{$m_ph} = "$&m_ir"
  set m_ii_{$m_ph} = "$&m_ii"
end
let m_dvr = $m_vr_0 - $m_vr_180
let m_dvi = $m_vi_0 - $m_vi_180
let m_dir = $m_ir_0 - $m_ir_180
let m_dii = $m_ii_0 - $m_ii_180
let m_den = m_dir^2 + m_dii^2
let zin_re = (m_dvr * m_dir + m_dvi * m_dii) / m_den
let zin_im = (m_dvi * m_dir - m_dvr * m_dii) / m_den
let m_g = sqrt(((zin_re - 50)^2 + zin_im^2) / ((zin_re + 50)^2 + zin_im^2))
let s11_db = 20 * log10(m_g)
echo "s11_db = $&s11_db"
echo "zin_re_ohm = $&zin_re"
echo "zin_im_ohm = $&zin_im"
.endc
.end
