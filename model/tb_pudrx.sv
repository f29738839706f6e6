// tb_pudrx: the runs of the pudrx real-number model (model/pudrx.sv).
//
// Plusargs: TEST = gain | if | blocker | profile | nf | wake (one a run), OUT =
// folder for CSV files, the model's parameters (see pudrx.sv; this testbench
// also reads RS, RSW, DUTY, KV, I_A0, I_GO, I_RF, T_WAKE), and optional DT (step, s;
// default 0.5e-9), TRIM (code for i_tia: the corner's chosen code where the
// parameter file gives it, else 7), NF_TREC (nf record, s; default 2e-3).
// Each run prints one `name = value` line per figure and stops with a fatal
// error when a figure cannot be formed.
//
// Stimulus: the complex envelope (about f_LO) of the source EMF. A tone of
// available power P has EMF amplitude V_s = sqrt(8 R_s P) (V_s/2 at the matched
// port). Envelopes change half a step before the model's grid points and the
// outputs are read half a step after them.
//
// Segments: a run is a sequence of segments on the same few model instances.
// Each segment holds PD high for at least one step (the model resets), releases
// it, waits the model's T_WAKE, lets the outputs settle for T_SET = 2 us and
// then measures over a window. (One instance per sweep point side by side gave
// the same figures but 70 instances, and Verilator then spent 105 s compiling
// the per-instance code.)
//
// Runs:
//   gain     tone at f_LO, -40 dBm, phased to I, on two instances at 0 and 180
//            deg; the outputs averaged over 20 periods of 21.65 MHz;
//            dV = (V(0) - V(180))/2 of each differential output, and
//            conv_gain_db = 20 log10(2 sqrt(dV_I^2 + dV_Q^2) / V_s), as the
//            transistor gain bench does. Also conv_gain_eq_db, the same from
//            the equations: 20 log10(4 K_V A Z_m / (R_th + Z_m)), Z_m = R_F/(1+A),
//            A = (A0 G_O - 1/R_F) / (G_O + 1/R_F) the I TIA's loaded gain at DC,
//            and i_tia_ma at the TRIM code.
//   if       tone at f_LO + 1 MHz, -40 dBm: the differential outputs' complex
//            amplitudes by correlation over 2 whole periods; gain_if_db,
//            gain_if_q_db (from V_s/2), iq_phase_deg (phase of Q relative to I),
//            iq_gain_imbalance_db (Q minus I).
//   blocker  as gain, with a blocker at f_LO + 21.65 MHz from -20 to +10 dBm in
//            1 dB steps (so -6 dBm exactly), one segment a level; the 20-period
//            window (a whole number of beat periods, integrated exactly over the
//            outputs' linear interpolation between steps) cancels the beat.
//            gain_drop_db = CG without minus CG with; blocker_sweep.csv;
//            gain_drop_6dbm_db and b1db_dbm (first level where the drop reaches
//            1 dB, linear in dB between sweep points); vddt_shift_6dbm_mv and
//            cm_shift_6dbm_mv, the I TIA's rail and the outputs' common mode at
//            -6 dBm against no blocker.
//   profile  -40 dBm tone at offsets 10^(5 + i/8) Hz, i = 0..24 (0.1 to 100 MHz),
//            and at 21.65 MHz; I path gain from V_s/2 to the differential
//            amplitude, correlated over whole periods (at least 1 us; each
//            offset nudged by under 0.03 % so that its window is a whole number
//            of steps); profile.csv; bw_3db_mhz (3 dB below the 0.1 MHz gain,
//            linear in dB against log f) and rej_21m65_db (21.65 MHz against 1 MHz).
//   nf       three instances sharing one stimulus: noiseless, source noise only,
//            all noise (the last two with one seed, so they share the source
//            noise record). The noiseless differential I output is subtracted
//            from the noisy ones, which removes the blocker and its products
//            and leaves the noise; the residuals pass a 0.5 to 1.5 MHz band-pass
//            in this testbench, and their mean squares over the record (after
//            5 us) are the band powers P_src and P_all. F = P_all / P_src,
//            NF = 10 log10(F) + 10 log10(pi^2/8). One segment without a blocker
//            (nf_db), one with a 0 dBm blocker at +21.65 MHz (nf_blocker_db).
//            Also vn_out_i_nv_rthz, the all-noise residual's density without the
//            blocker: sqrt(P_all / ENBW), ENBW the band-pass's noise bandwidth.
//            Record: 2 ms after 5 us (NF_TREC), chosen on the model's first cut
//            (a one-pole voltage amplifier, placeholder parameters): seeds 1 to 8
//            gave nf_db with a standard deviation of 0.20, 0.15 and 0.08 dB for
//            records of 0.4, 1 and 2 ms, and the 2 ms mean lay 0.03 dB from the
//            same band's figure from that model's small-signal equations. The
//            present model with model/params/tt.txt, 2 ms, seeds 1 to 5: nf_db
//            4.92 to 5.16 dB, nf_blocker_db 4.94 to 5.22 dB (standard deviation
//            about 0.1 dB each); the present model's small-signal noise has not
//            been compared with its equations.
//   wake     (not one of the datasheet's runs) PD high for 1 us, then released
//            with an I-phased -40 dBm tone on: i_tia_pd_ua, pd_out_v (BBI_P in
//            power-down), wake_out_us (from the release to the last exit of the
//            differential I output from 1 % of its final value), i_tia_wake_ma.
//
// SystemVerilog casts from real to integer round to the nearest integer.
`timescale 1ps/1ps

// One tone channel: a pudrx_model instance, its stimulus and its measurement,
// one segment each time seg moves past seg_done (a segment starts and ends half
// a step after a grid point). on = 0 leaves the model in power-down.
module tb_tone #(
  parameter int NTRACE = 1             // steps of the differential I output kept
) (
  input  int         seg,
  output int         seg_done,
  input  logic [3:0] trim,
  input  longint     dt_ps,
  input  real        dt,
  input  bit         on,
  input  real        a,                // tone EMF amplitude (V)
  input  real        ph,               // tone phase (rad)
  input  real        f,                // tone offset from f_LO (Hz); 0: average, else correlate
  input  real        b,                // blocker EMF amplitude at F_BLK (V)
  input  int         kpd,              // steps with PD high before the release (at least 1)
  input  int         ka,               // first step of the window, counted from the release
  input  real        w,                // window in steps (whole when correlating)
  output real        avg_i, avg_q, avg_cm,              // window averages (V)
  output real        avg_vt,                            // I TIA's rail deviation, averaged (V)
  output real        di_re, di_im, dq_re, dq_im,        // complex amplitudes at f (V)
  output real        itia_pd, pd_out, itia_on,          // i_tia and BBI_P in PD, i_tia at the end
  output real        trace [NTRACE]                     // differential I output from the release
);
  localparam real PI    = 3.14159265358979323846;
  localparam real F_BLK = 21.65e6;

  real  rf_re = 0.0, rf_im = 0.0;
  logic pd = 1'b1;
  real  bip, bin, bqp, bqn, itia;

  pudrx_model #(.NOISE_SRC(0), .NOISE_RX(0), .SEED(1)) dut (
    .rf_re(rf_re), .rf_im(rf_im), .pd(pd), .trim(trim),
    .bbi_p(bip), .bbi_n(bin), .bbq_p(bqp), .bbq_n(bqn), .i_tia(itia));

  longint k0;                          // grid step of the release
  int  k, kend, j, nfull, n;
  real t, th, tb, vi, vq, vc, wk, phi, si, sq, sc, sv, ci_re, ci_im, cq_re, cq_im;

  initial begin
    seg_done = 0;
    #(dt_ps / 2);
    forever begin
      wait (seg != seg_done);
      if (on) begin
        si = 0.0; sq = 0.0; sc = 0.0; sv = 0.0;
        ci_re = 0.0; ci_im = 0.0; cq_re = 0.0; cq_im = 0.0;
        nfull = int'($floor(w));
        phi   = w - real'(nfull);
        n     = int'(w);
        kend  = ka + nfull + 1;
        // power-down, read half-way through
        pd = 1'b1;
        for (k = 0; k < kpd; k++) begin
          #(dt_ps);
          if (k == kpd / 2) begin itia_pd = itia; pd_out = bip; end
        end
        pd = 1'b0;
        k0 = $time / dt_ps + 1;
        for (k = 0; k <= kend; k++) begin
          // stimulus for step k (grid step k0 + k), then the outputs of that step
          t  = real'(k0 + longint'(k)) * dt;
          th = 2.0 * PI * f * t + ph;
          tb = 2.0 * PI * F_BLK * t;
          rf_re = a * $cos(th) + b * $cos(tb);
          rf_im = a * $sin(th) + b * $sin(tb);
          #(dt_ps);
          vi = bip - bin;
          vq = bqp - bqn;
          vc = 0.25 * (bip + bin + bqp + bqn);
          j  = k - ka;
          if (f == 0.0) begin
            // exact integral of the outputs' linear interpolation over w steps
            if (j >= 0 && j <= nfull + 1) begin
              if (j == 0)          wk = 0.5;
              else if (j < nfull)  wk = 1.0;
              else if (j == nfull) wk = 0.5 + phi * (1.0 - 0.5 * phi);
              else                 wk = 0.5 * phi * phi;
              si += wk * vi; sq += wk * vq; sc += wk * vc; sv += wk * dut.vs[0];
            end
          end else if (j >= 0 && j < n) begin
            th = 2.0 * PI * f * t;
            ci_re += vi * $cos(th); ci_im -= vi * $sin(th);
            cq_re += vq * $cos(th); cq_im -= vq * $sin(th);
          end
          if (k < NTRACE) trace[k] = vi;
        end
        itia_on = itia;
        pd = 1'b1;                     // the model stops stepping until the next segment
        if (f == 0.0) begin
          avg_i  = si / w;
          avg_q  = sq / w;
          avg_cm = sc / w;
          avg_vt = sv / w;
        end else begin
          di_re = 2.0 * ci_re / n; di_im = 2.0 * ci_im / n;
          dq_re = 2.0 * cq_re / n; dq_im = 2.0 * cq_im / n;
        end
      end
      seg_done = seg;
    end
  end
endmodule

// The nf channel: three pudrx_model instances on one stimulus (a blocker of EMF
// amplitude b at F_BLK, or none): noiseless, source noise only, all noise, the
// last two with one seed. The residuals of the differential I output pass the
// band-pass (4th-order Butterworth high-pass at 0.5 MHz, then low-pass at
// 1.5 MHz, each two biquads with Q = 0.5412 and 1.3066, bilinear transform
// prewarped at the corner; direct form II transposed); psrc and pall are their
// mean squares over steps kskip to kend after the release, bw the band-pass's
// equivalent noise bandwidth.
module tb_nf #(
  parameter int SEED = 1
) (
  input  int         seg,
  output int         seg_done,
  input  logic [3:0] trim,
  input  longint     dt_ps,
  input  real        dt,
  input  real        b,
  input  int         kskip,
  input  int         kend,
  output real        psrc,
  output real        pall,
  output real        bw                // the band-pass's equivalent noise bandwidth (Hz)
);
  localparam real PI    = 3.14159265358979323846;
  localparam real F_BLK = 21.65e6;

  real  rf_re = 0.0, rf_im = 0.0;
  logic pd = 1'b1;
  real  bip0, bin0, bqp0, bqn0, it0;
  real  bip1, bin1, bqp1, bqn1, it1;
  real  bip2, bin2, bqp2, bqn2, it2;

  pudrx_model #(.NOISE_SRC(0), .NOISE_RX(0), .SEED(SEED)) quiet (
    .rf_re(rf_re), .rf_im(rf_im), .pd(pd), .trim(trim),
    .bbi_p(bip0), .bbi_n(bin0), .bbq_p(bqp0), .bbq_n(bqn0), .i_tia(it0));
  pudrx_model #(.NOISE_SRC(1), .NOISE_RX(0), .SEED(SEED)) src (
    .rf_re(rf_re), .rf_im(rf_im), .pd(pd), .trim(trim),
    .bbi_p(bip1), .bbi_n(bin1), .bbq_p(bqp1), .bbq_n(bqn1), .i_tia(it1));
  pudrx_model #(.NOISE_SRC(1), .NOISE_RX(1), .SEED(SEED)) all (
    .rf_re(rf_re), .rf_im(rf_im), .pd(pd), .trim(trim),
    .bbi_p(bip2), .bbi_n(bin2), .bbq_p(bqp2), .bbq_n(bqn2), .i_tia(it2));

  real c_b0 [4], c_b1 [4], c_b2 [4], c_a1 [4], c_a2 [4];
  real z1 [8], z2 [8];                 // biquad states: 0..3 source, 4..7 all

  task coeffs(input int s, input bit highpass, input real f0, input real q);
    real w0, cw, al, a0;
    w0 = 2.0 * PI * f0 * dt;
    cw = $cos(w0);
    al = $sin(w0) / (2.0 * q);
    a0 = 1.0 + al;
    if (highpass) begin
      c_b0[s] = 0.5 * (1.0 + cw) / a0; c_b1[s] = -(1.0 + cw) / a0;
    end else begin
      c_b0[s] = 0.5 * (1.0 - cw) / a0; c_b1[s] = (1.0 - cw) / a0;
    end
    c_b2[s] = c_b0[s];
    c_a1[s] = -2.0 * cw / a0;
    c_a2[s] = (1.0 - al) / a0;
  endtask

  function real biquad(input real x, input int s, input int slot);
    real y;
    y = c_b0[s] * x + z1[slot];
    z1[slot] = c_b1[s] * x - c_a1[s] * y + z2[slot];
    z2[slot] = c_b2[s] * x - c_a2[s] * y;
    return y;
  endfunction

  // equivalent noise bandwidth of the band-pass: the sum of |H|^2 over 1 kHz bins to 50 MHz
  function real enbw();
    real fq, wq, nr, ni, dr, di, h2, sum;
    sum = 0.0;
    for (int i = 1; i <= 50000; i++) begin
      fq = 1.0e3 * real'(i);
      wq = 2.0 * PI * fq * dt;
      h2 = 1.0;
      for (int s = 0; s < 4; s++) begin
        nr = c_b0[s] + c_b1[s] * $cos(wq) + c_b2[s] * $cos(2.0 * wq);
        ni = -c_b1[s] * $sin(wq) - c_b2[s] * $sin(2.0 * wq);
        dr = 1.0 + c_a1[s] * $cos(wq) + c_a2[s] * $cos(2.0 * wq);
        di = -c_a1[s] * $sin(wq) - c_a2[s] * $sin(2.0 * wq);
        h2 = h2 * (nr * nr + ni * ni) / (dr * dr + di * di);
      end
      sum += h2 * 1.0e3;
    end
    return sum;
  endfunction

  longint k0;
  int  k;
  real xs, xa, tb, ss, sa;

  initial begin
    seg_done = 0;
    #(dt_ps / 2);
    forever begin
      wait (seg != seg_done);
      coeffs(0, 1'b1, 0.5e6, 0.54119610);
      coeffs(1, 1'b1, 0.5e6, 1.30656296);
      coeffs(2, 1'b0, 1.5e6, 0.54119610);
      coeffs(3, 1'b0, 1.5e6, 1.30656296);
      for (int s = 0; s < 8; s++) begin z1[s] = 0.0; z2[s] = 0.0; end
      bw = enbw();
      ss = 0.0; sa = 0.0;
      pd = 1'b1;
      #(dt_ps);
      pd = 1'b0;
      k0 = $time / dt_ps + 1;
      for (k = 0; k <= kend; k++) begin
        tb = 2.0 * PI * F_BLK * real'(k0 + longint'(k)) * dt;
        rf_re = b * $cos(tb);
        rf_im = b * $sin(tb);
        #(dt_ps);
        xs = (bip1 - bin1) - (bip0 - bin0);
        xa = (bip2 - bin2) - (bip0 - bin0);
        for (int s = 0; s < 4; s++) begin
          xs = biquad(xs, s, s);
          xa = biquad(xa, s, s + 4);
        end
        if (k >= kskip) begin ss += xs * xs; sa += xa * xa; end
      end
      pd = 1'b1;
      psrc = ss / real'(kend - kskip + 1);
      pall = sa / real'(kend - kskip + 1);
      seg_done = seg;
    end
  end
endmodule

module tb_pudrx #(
  parameter int NF_SEED = 1          // seed of the nf run's noise
);

  localparam real PI     = 3.14159265358979323846;
  localparam real F_BLK  = 21.65e6;  // blocker offset (Hz)
  localparam real T_SET  = 2.0e-6;   // settling before a window (s)
  localparam int  M_BEAT = 20;       // averaging window: periods of F_BLK
  localparam int  NTRACE = 16384;    // wake run's stored trace (steps)

  string  test, out_dir;
  real    dt, rs, f_lo, nf_trec, t_wake;
  longint dt_ps;
  int     trim_code, k_wake;
  logic [3:0] trim;

  // ------------------------------------------------- two tone channels, A and B
  int  seg;
  int  seg_done [2];
  bit  ch_on [2];
  real ch_a [2], ch_ph [2], ch_f [2], ch_b [2], ch_w [2];
  int  ch_kpd [2], ch_ka [2];
  real r_avg_i [2], r_avg_q [2], r_avg_cm [2], r_avg_vt [2];
  real r_di_re [2], r_di_im [2], r_dq_re [2], r_dq_im [2];
  real r_itia_pd [2], r_pd_out [2], r_itia_on [2];
  real trace [NTRACE];
  real trace_b [1];

  tb_tone #(.NTRACE(NTRACE)) cha (
    .seg(seg), .seg_done(seg_done[0]), .trim(trim), .dt_ps(dt_ps), .dt(dt),
    .on(ch_on[0]), .a(ch_a[0]), .ph(ch_ph[0]), .f(ch_f[0]), .b(ch_b[0]),
    .kpd(ch_kpd[0]), .ka(ch_ka[0]), .w(ch_w[0]),
    .avg_i(r_avg_i[0]), .avg_q(r_avg_q[0]), .avg_cm(r_avg_cm[0]), .avg_vt(r_avg_vt[0]),
    .di_re(r_di_re[0]), .di_im(r_di_im[0]), .dq_re(r_dq_re[0]), .dq_im(r_dq_im[0]),
    .itia_pd(r_itia_pd[0]), .pd_out(r_pd_out[0]), .itia_on(r_itia_on[0]), .trace(trace));
  tb_tone #(.NTRACE(1)) chb (
    .seg(seg), .seg_done(seg_done[1]), .trim(trim), .dt_ps(dt_ps), .dt(dt),
    .on(ch_on[1]), .a(ch_a[1]), .ph(ch_ph[1]), .f(ch_f[1]), .b(ch_b[1]),
    .kpd(ch_kpd[1]), .ka(ch_ka[1]), .w(ch_w[1]),
    .avg_i(r_avg_i[1]), .avg_q(r_avg_q[1]), .avg_cm(r_avg_cm[1]), .avg_vt(r_avg_vt[1]),
    .di_re(r_di_re[1]), .di_im(r_di_im[1]), .dq_re(r_dq_re[1]), .dq_im(r_dq_im[1]),
    .itia_pd(r_itia_pd[1]), .pd_out(r_pd_out[1]), .itia_on(r_itia_on[1]), .trace(trace_b));

  // ------------------------------------------------------------- nf channel
  int  nf_seg, nf_seg_done;
  real nf_b, nf_psrc, nf_pall, nf_bw;
  int  nf_kskip, nf_kend;

  tb_nf #(.SEED(NF_SEED)) chn (
    .seg(nf_seg), .seg_done(nf_seg_done), .trim(trim), .dt_ps(dt_ps), .dt(dt),
    .b(nf_b), .kskip(nf_kskip), .kend(nf_kend), .psrc(nf_psrc), .pall(nf_pall), .bw(nf_bw));

  // ---------------------------------------------------------------- helpers
  function real preq(input string name);
    real v;
    if (!$value$plusargs({name, "=%f"}, v))
      $fatal(1, "tb_pudrx: parameter %s missing (plusarg +%s=value)", name, name);
    return v;
  endfunction

  function real popt(input string name, input real dflt);
    real v;
    if (!$value$plusargs({name, "=%f"}, v)) v = dflt;
    return v;
  endfunction

  function real emf(input real dbm);     // EMF amplitude for an available power
    return $sqrt(8.0 * rs * 10.0 ** ((dbm - 30.0) / 10.0));
  endfunction

  function real clean(input real x);    // a value within rounding of zero prints as 0
    return (x < 1.0e-12 && x > -1.0e-12) ? 0.0 : x;
  endfunction

  function real db20(input real x);
    if (!(x > 0.0)) $fatal(1, "tb_pudrx: log of %g", x);
    return 20.0 * $log10(x);
  endfunction

  task off(input int c);
    ch_on[c] = 1'b0; ch_a[c] = 0.0; ch_ph[c] = 0.0; ch_f[c] = 0.0; ch_b[c] = 0.0;
    ch_kpd[c] = 1; ch_ka[c] = 0; ch_w[c] = 1.0;
  endtask

  // an averaging channel: tone at f_LO with phase ph, blocker b
  task dc_channel(input int c, input real a, input real ph, input real b);
    ch_on[c] = 1'b1; ch_a[c] = a; ch_ph[c] = ph; ch_f[c] = 0.0; ch_b[c] = b;
    ch_kpd[c] = 1;
    ch_ka[c] = k_wake + int'(T_SET / dt);
    ch_w[c]  = real'(M_BEAT) / (F_BLK * dt);
  endtask

  // a correlating channel at offset f, nudged so that its window of at least
  // t_min is a whole number of periods and of steps; returns the offset used
  task ac_channel(input int c, input real a, input real f, input real t_min, output real f_used);
    int m, n;
    m = int'($ceil(f * t_min - 1.0e-9));
    if (m < 1) m = 1;
    n = int'(real'(m) / (f * dt));
    f_used = real'(m) / (real'(n) * dt);
    ch_on[c] = 1'b1; ch_a[c] = a; ch_ph[c] = 0.0; ch_f[c] = f_used; ch_b[c] = 0.0;
    ch_kpd[c] = 1;
    ch_ka[c] = k_wake + int'(T_SET / dt);
    ch_w[c]  = real'(n);
  endtask

  task run_segment;
    seg = seg + 1;
    wait (seg_done[0] == seg && seg_done[1] == seg);
  endtask

  function real cg_db(input real vs);    // conversion gain of A (0 deg) and B (180 deg)
    real dvi, dvq;
    dvi = 0.5 * (r_avg_i[0] - r_avg_i[1]);
    dvq = 0.5 * (r_avg_q[0] - r_avg_q[1]);
    return db20(2.0 * $sqrt(dvi * dvi + dvq * dvq) / vs);
  endfunction

  function real amp_db(input real re, input real im, input real vs);
    return db20($sqrt(re * re + im * im) / (0.5 * vs));
  endfunction

  function int open_csv(input string name);
    int fd;
    fd = $fopen({out_dir, "/", name}, "w");
    if (fd == 0) $fatal(1, "tb_pudrx: cannot write %s/%s", out_dir, name);
    return fd;
  endfunction

  // -------------------------------------------------------------------- runs
  task run_gain;
    real vs, dvi, dvq, kv, d, rth, zm, a0, rf, go, a;
    vs = emf(-40.0);
    dc_channel(0, vs, 0.0, 0.0);
    dc_channel(1, vs, PI, 0.0);
    run_segment();
    dvi = 0.5 * (r_avg_i[0] - r_avg_i[1]);
    dvq = 0.5 * (r_avg_q[0] - r_avg_q[1]);
    d   = preq("DUTY");
    kv  = popt("KV", 0.0);
    if (!(kv > 0.0)) kv = $sin(PI * d) / (PI * d);
    rth = (rs + preq("RSW")) / d;
    a0  = preq("I_A0");
    go  = preq("I_GO");
    rf  = preq("I_RF");
    a   = (a0 * go - 1.0 / rf) / (go + 1.0 / rf);   // loaded gain at DC, in place
    zm  = rf / (1.0 + a);
    $display("conv_gain_db = %.4f", cg_db(vs));
    $display("conv_gain_eq_db = %.4f", db20(4.0 * kv * a * zm / (rth + zm)));
    $display("dvi_mv = %.5f", clean(dvi) * 1.0e3);
    $display("dvq_mv = %.5f", clean(dvq) * 1.0e3);
    $display("vcm_v = %.5f", 0.5 * (r_avg_cm[0] + r_avg_cm[1]));
    $display("i_tia_ma = %.5f", r_itia_on[0] * 1.0e3);
  endtask

  task run_if;
    real vs, f, gi_db, gq_db, ph, imb;
    vs = emf(-40.0);
    ac_channel(0, vs, 1.0e6, 2.0e-6, f);
    off(1);
    run_segment();
    gi_db = amp_db(r_di_re[0], r_di_im[0], vs);
    gq_db = amp_db(r_dq_re[0], r_dq_im[0], vs);
    // phase of Q relative to I: arg(a_Q / a_I)
    ph = $atan2(r_dq_im[0] * r_di_re[0] - r_dq_re[0] * r_di_im[0],
                r_dq_re[0] * r_di_re[0] + r_dq_im[0] * r_di_im[0]) * 180.0 / PI;
    $display("gain_if_db = %.4f", gi_db);
    $display("gain_if_q_db = %.4f", gq_db);
    $display("iq_phase_deg = %.4f", ph);
    imb = gq_db - gi_db;
    $display("iq_gain_imbalance_db = %.4f", (imb < 5.0e-5 && imb > -5.0e-5) ? 0.0 : imb);
  endtask

  task run_blocker;
    localparam int NLEV = 31;          // -20 .. +10 dBm
    real vs, cg0, lev [NLEV], drop [NLEV], b1db, cm0, vt0, cm6, vt6;
    int  fd, found, j6;
    vs = emf(-40.0);
    dc_channel(0, vs, 0.0, 0.0);
    dc_channel(1, vs, PI, 0.0);
    run_segment();
    cg0 = cg_db(vs);
    cm0 = 0.5 * (r_avg_cm[0] + r_avg_cm[1]);
    vt0 = 0.5 * (r_avg_vt[0] + r_avg_vt[1]);
    fd = open_csv("blocker_sweep.csv");
    $fdisplay(fd, "blk_dbm,gain_drop_db");
    j6 = -1;
    for (int j = 0; j < NLEV; j++) begin
      lev[j] = -20.0 + real'(j);
      if (lev[j] == -6.0) j6 = j;
      dc_channel(0, vs, 0.0, emf(lev[j]));
      dc_channel(1, vs, PI,  emf(lev[j]));
      run_segment();
      drop[j] = cg0 - cg_db(vs);
      $fdisplay(fd, "%.1f,%.5f", lev[j], drop[j]);
      if (j == j6) begin
        cm6 = 0.5 * (r_avg_cm[0] + r_avg_cm[1]);
        vt6 = 0.5 * (r_avg_vt[0] + r_avg_vt[1]);
      end
    end
    $fclose(fd);
    if (j6 < 0) $fatal(1, "tb_pudrx: -6 dBm is not a level of the sweep");
    if (drop[0] >= 1.0)
      $fatal(1, "tb_pudrx: gain drop %.3f dB already at %.0f dBm: no 1 dB crossing in the sweep", drop[0], lev[0]);
    found = 0;
    for (int j = 1; j < NLEV && found == 0; j++)
      if (drop[j] >= 1.0) begin
        b1db = lev[j - 1] + (1.0 - drop[j - 1]) / (drop[j] - drop[j - 1]) * (lev[j] - lev[j - 1]);
        found = 1;
      end
    if (found == 0)
      $fatal(1, "tb_pudrx: gain drop %.3f dB at %.0f dBm: no 1 dB crossing in the sweep", drop[NLEV - 1], lev[NLEV - 1]);
    $display("conv_gain_blk_ref_db = %.4f", cg0);
    $display("gain_drop_6dbm_db = %.4f", drop[j6]);
    $display("b1db_dbm = %.3f", b1db);
    $display("vddt_shift_6dbm_mv = %.3f", (vt6 - vt0) * 1.0e3);
    $display("cm_shift_6dbm_mv = %.3f", (cm6 - cm0) * 1.0e3);
  endtask

  task run_profile;
    localparam int NF = 25;            // 0.1 .. 100 MHz, 8 a decade
    real vs, f [NF + 1], g [NF + 1], bw, g_ref;
    int  fd, found;
    vs = emf(-40.0);
    off(1);
    for (int i = 0; i <= NF; i++) begin
      if (i < NF) ac_channel(0, vs, 10.0 ** (5.0 + real'(i) / 8.0), 1.0e-6, f[i]);
      else        ac_channel(0, vs, F_BLK, 1.0e-6, f[i]);
      run_segment();
      g[i] = amp_db(r_di_re[0], r_di_im[0], vs);
    end
    // CSV in frequency order, 21.65 MHz in its place
    fd = open_csv("profile.csv");
    $fdisplay(fd, "f_offset_hz,gain_db");
    for (int i = 0; i < NF; i++) begin
      if (i > 0 && f[i - 1] < f[NF] && f[i] > f[NF]) $fdisplay(fd, "%.6e,%.5f", f[NF], g[NF]);
      $fdisplay(fd, "%.6e,%.5f", f[i], g[i]);
    end
    $fclose(fd);
    g_ref = g[0];
    found = 0;
    for (int i = 1; i < NF && found == 0; i++)
      if (g[i] <= g_ref - 3.0) begin
        bw = $exp($ln(f[i - 1]) + (g_ref - 3.0 - g[i - 1]) / (g[i] - g[i - 1])
                  * ($ln(f[i]) - $ln(f[i - 1])));
        found = 1;
      end
    if (found == 0) $fatal(1, "tb_pudrx: the profile does not fall 3 dB below %.3f dB by 100 MHz", g_ref);
    // g[8] is at 10^(5 + 8/8) = 1 MHz
    $display("gain_0m1_db = %.4f", g_ref);
    $display("bw_3db_mhz = %.4f", bw * 1.0e-6);
    $display("rej_21m65_db = %.4f", g[NF] - g[8]);
  endtask

  task run_nf;
    real pen, nf0, nf1, vn;
    pen = 10.0 * $log10(PI * PI / 8.0);
    nf_kskip = k_wake + int'(5.0e-6 / dt);
    nf_kend  = nf_kskip + int'(nf_trec / dt) - 1;
    nf_b = 0.0;
    nf_seg = nf_seg + 1;
    wait (nf_seg_done == nf_seg);
    if (!(nf_psrc > 0.0)) $fatal(1, "tb_pudrx: no source noise in the nf run");
    nf0 = 10.0 * $log10(nf_pall / nf_psrc) + pen;
    vn  = $sqrt(nf_pall / nf_bw);
    nf_b = emf(0.0);
    nf_seg = nf_seg + 1;
    wait (nf_seg_done == nf_seg);
    if (!(nf_psrc > 0.0)) $fatal(1, "tb_pudrx: no source noise in the nf run with the blocker");
    nf1 = 10.0 * $log10(nf_pall / nf_psrc) + pen;
    $display("nf_db = %.4f", nf0);
    $display("nf_blocker_db = %.4f", nf1);
    $display("nf_record_us = %.1f", nf_trec * 1.0e6);
    $display("vn_out_i_nv_rthz = %.3f", vn * 1.0e9);
  endtask

  task run_wake;
    real vs, fin, tol;
    int  kend, klast;
    vs = emf(-40.0);
    off(1);
    dc_channel(0, vs, 0.0, 0.0);
    ch_kpd[0] = int'(1.0e-6 / dt);
    kend = int'(5.0e-6 / dt);
    if (kend + 2 > NTRACE) $fatal(1, "tb_pudrx: wake trace longer than %0d steps", NTRACE);
    ch_ka[0] = kend - 1000;
    ch_w[0]  = 1000.0;
    run_segment();
    fin = r_avg_i[0];
    tol = 0.01 * (fin > 0.0 ? fin : -fin);
    klast = -1;
    for (int k = 0; k <= kend; k++)
      if (trace[k] > fin + tol || trace[k] < fin - tol) klast = k;
    $display("i_tia_pd_ua = %.5f", r_itia_pd[0] * 1.0e6);
    $display("pd_out_v = %.5f", r_pd_out[0]);
    // output k is that of the grid step (k + 0.5) steps after the release
    $display("wake_out_us = %.4f", (real'(klast + 1) + 0.5) * dt * 1.0e6);
    $display("i_tia_wake_ma = %.5f", r_itia_on[0] * 1.0e3);
  endtask

  // -------------------------------------------------------------------- main
  initial begin
    seg = 0;
    nf_seg = 0;
    off(0);
    off(1);
    if (!$value$plusargs("TEST=%s", test)) $fatal(1, "tb_pudrx: plusarg +TEST=name missing");
    if (!$value$plusargs("OUT=%s", out_dir)) $fatal(1, "tb_pudrx: plusarg +OUT=folder missing");
    rs      = popt("RS", 50.0);
    f_lo    = popt("F_LO", 433.0e6);
    dt      = popt("DT", 0.5e-9);
    nf_trec = popt("NF_TREC", 2.0e-3);
    t_wake  = preq("T_WAKE");
    if (!$value$plusargs("TRIM=%d", trim_code)) trim_code = 7;
    if (trim_code < 0 || trim_code > 15) $fatal(1, "tb_pudrx: TRIM = %0d outside 0..15", trim_code);
    trim   = 4'(trim_code);
    dt_ps  = longint'(dt * 1.0e12);
    k_wake = int'($ceil(t_wake / dt)) + 2;   // steps from the release to the model's first
    $display("# pudrx_model run %s: f_LO %.4g MHz, step %0d ps, trim code %0d", test, f_lo * 1.0e-6, dt_ps, trim_code);
    // (an if chain: Icarus 13 does not compare strings in a case statement)
    if      (test == "gain")    run_gain();
    else if (test == "if")      run_if();
    else if (test == "blocker") run_blocker();
    else if (test == "profile") run_profile();
    else if (test == "nf")      run_nf();
    else if (test == "wake")    run_wake();
    else $fatal(1, "tb_pudrx: unknown TEST %s", test);
    $finish;
  end

endmodule
