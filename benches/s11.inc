* Input-match measurement of the pudrx s11 benches (s11.sp; s11short.sp, the short run of
* the planted fault F4), after dut.inc, stimulus.inc and trim_search.inc and a control
* block that sets s11_cycles (the window, in LO periods).
* The RF tone at f_lo runs at 0 and 180 deg; after t_settle the RF pin's voltage and the
* current into it (through the DC block) are resolved at f_lo over the window, by
* integrating v cos and v sin over the simulator's own time points (no finer time step
* than the LO benches' T/20 is imposed: the phasors need none). Only the differences
* between the two runs count, so LO feedthrough and upconverted offsets, which do not
* change sign with the tone, drop out: Z_in = dV / dI,
* s11_db = 20 log10 |(Z_in - 50) / (Z_in + 50)|. With no tone dV and dI are zero and S11
* is undefined: the bench then prints s11_defined = 0 and no s11_db.
* ngspice's default step control, with the KLU solver (the same equations; at tt the gain
* moved by -0.02 dB and S11 by 0.05 dB against Sparse 1.3, for about a tenth less time;
* over the corners the gains moved at most 0.06 dB and S11 up to 0.6 dB, at ss_cold).
* A charge tolerance of 1e-13 C took 41 % fewer iterations but moved the blocker's gain
* drop at ss_hot from 0.21 to 0.65 dB and S11 at tt by 1.6 dB (design notes).
.options klu
.control
set num_threads=1
let m_f = @vflo[dc]
let m_a = @vtset[dc]
let m_b = m_a + $s11_cycles / m_f
let m_m = 1 / (20 * m_f)
set m_fs = "$&m_f"
set m_t1 = "$&m_a"
set m_t2 = "$&m_b"
set m_tm = "$&m_m"
foreach m_ph 0 180
  alterparam rf_ph = $m_ph
  reset
  save v(rf) i(vrfi)
  tran 10p $m_t2 0 $m_tm
  let m_vc = v(rf) * cos(2 * pi * $m_fs * time)
  let m_vs = v(rf) * sin(2 * pi * $m_fs * time)
  let m_ic = i(vrfi) * cos(2 * pi * $m_fs * time)
  let m_is = i(vrfi) * sin(2 * pi * $m_fs * time)
  meas tran m_vr integ m_vc from=$m_t1 to=$m_t2
  meas tran m_vi integ m_vs from=$m_t1 to=$m_t2
  meas tran m_ir integ m_ic from=$m_t1 to=$m_t2
  meas tran m_ii integ m_is from=$m_t1 to=$m_t2
  let m_w = 2 / ($m_t2 - $m_t1)
  let m_vr = m_vr * m_w
  let m_vi = -m_vi * m_w
  let m_ir = m_ir * m_w
  let m_ii = -m_ii * m_w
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
let m_num = m_dvr^2 + m_dvi^2
* defined only where the current difference stands clear of nothing: with the tone on it
* is about 2 x 60 uA; the floor is 1 nA
let s11_defined = (m_den gt 1e-18) * (m_num gt 0)
echo "s11_defined = $&s11_defined"
if s11_defined gt 0
  let zin_re = (m_dvr * m_dir + m_dvi * m_dii) / m_den
  let zin_im = (m_dvi * m_dir - m_dvr * m_dii) / m_den
  let m_g = sqrt(((zin_re - 50)^2 + zin_im^2) / ((zin_re + 50)^2 + zin_im^2))
  let s11_db = 20 * log10(m_g)
  echo "s11_db = $&s11_db"
  echo "zin_re_ohm = $&zin_re"
  echo "zin_im_ohm = $&zin_im"
end
.endc
