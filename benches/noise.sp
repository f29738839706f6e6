* pudrx noise bench: DSB noise figure at 1 MHz baseband (row nf_dsb)
* The specification's estimate: .noise of the I TIA (its C_BB inside, bias and trim live)
* with the mixer's baseband source R_th = 4 (R_s + R_sw) at each input, the switches held
* off. Each R_th is 200 ohm of source (4 R_s, the signal source's share) and 4 R_sw
* standing for the switch (part of the receiver's own noise), with R_sw of this corner
* measured first as the gain bench does (phase 0 held on, a small-signal current into RF). With S the
* output noise density and N_s(T) = 2 x 4kT x 200 x |H|^2 the two source parts' share
* (H from a differential AC run), F = (S - N_s(T_corner) + N_s(290 K)) / N_s(290 K), and
* NF = 10 log10(F) + 10 log10(pi^2/8), the ideal 4-phase folding penalty (0.91 dB).
* The row's figures are at 1 MHz. The same estimate is printed again at the baseband
* frequency f_if (default 1 MHz; the datasheet's curve of NF against IF sweeps it with
* signoff sim --at f_if=...): f_if_hz, nf_if_db, onoise_if_nv_rthz, h_diff_if_db.
.include dut.inc
.include stimulus.inc
.param rsw_n = 40
* the IF of the second estimate, read in .control through vfif as f_lo is through vflo
.param f_if = 1e6
vfif FIF 0 {f_if}
* R_th at each I input; 1 F keeps the inputs' DC free
rswp xdut.bi_p NSP1 {rsw_n}
rsrp NSP1 NSP2 200
vnsp NSP2 NSP3 DC 0 AC 0.5
cnsp NSP3 0 1
rswn xdut.bi_n NSN1 {rsw_n}
rsrn NSN1 NSN2 200
vnsn NSN2 NSN3 DC 0 AC 0.5 180
cnsn NSN3 0 1
.include trim_search.inc
.control
set num_threads=1
alterparam lo_run = 0
alterparam rf_on = 0
* R_sw of phase 0 at this corner
alterparam ip_dc = 1
alterparam qn_dc = 1
alterparam rsw_ac = 1
reset
op
ac lin 1 1e3 1e3
let n_rsw = mag(v(rf) - v(xdut.bi_p))
set n_rsw = "$&n_rsw"
let n_r4 = 4 * n_rsw
set n_r4 = "$&n_r4"
alterparam ip_dc = 0
alterparam qn_dc = 0
alterparam rsw_ac = 0
alterparam rsw_n = $n_r4
reset
op
let n_tk = v(tempc) + 273.15
set n_tk = "$&n_tk"
* the estimate at 1 MHz (the row's figures), then at f_if
let n_fif = @vfif[dc]
set n_fif = "$&n_fif"
set n_k = 0
foreach n_fq 1e6 $n_fif
  noise v(bbi_p, bbi_n) vnsp lin 1 $n_fq $n_fq
  let n_s = onoise_spectrum^2
  set n_s = "$&n_s"
  ac lin 1 $n_fq $n_fq
  let n_h2 = mag(v(bbi_p) - v(bbi_n))^2
  let n_src_t = 2 * 4 * 1.380649e-23 * $n_tk * 200 * n_h2
  let n_src_0 = 2 * 4 * 1.380649e-23 * 290 * 200 * n_h2
  let n_f = ($n_s - n_src_t + n_src_0) / n_src_0
  let n_nf = 10 * log10(n_f) + 10 * log10(pi^2 / 8)
  let out_nv = sqrt($n_s) * 1e9
  let h_db = 10 * log10(n_h2)
  if $n_k eq 0
    echo "nf_dsb_db = $&n_nf"
    echo "rsw_ohm = $n_rsw"
    echo "onoise_nv_rthz = $&out_nv"
    echo "h_diff_db = $&h_db"
  else
    echo "f_if_hz = $n_fq"
    echo "nf_if_db = $&n_nf"
    echo "onoise_if_nv_rthz = $&out_nv"
    echo "h_diff_if_db = $&h_db"
  end
  set n_k = 1
end
.endc
.end
