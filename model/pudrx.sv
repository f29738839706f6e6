// pudrx_model: real-number model of the pudrx receiver front end (433 MHz,
// mixer-first, 4-phase passive mixer into two pseudo-differential TIAs).
//
// What it carries: conversion gain, the baseband bandwidth of the TIA loop, the
// inverters' large-signal currents, the current-fed rail VDDT and the CMFB that
// compress the gain under a blocker, and noise (the source, the switches, R_F
// and the amplifier). What it leaves out: the LO and its harmonics (the mixer is
// its baseband equivalent, so harmonic folding, LO feedthrough and the input
// match are not here), flicker noise, mismatch, DC offsets, supply and the bias
// loops.
//
// Pins
//   rf_re, rf_im   in   complex envelope about f_LO of the source EMF (V): the
//                       50 ohm source's open-circuit voltage; the matched port
//                       voltage is half of it. A tone of EMF amplitude V_s at
//                       f_LO + df is env = V_s exp(j (2 pi df t + phi)).
//   pd             in   1 = power-down
//   trim[3:0]      in   TIA current trim code
//   bbi_p, bbi_n,  out  baseband outputs (V), common mode V_CM of their TIA
//   bbq_p, bbq_n
//   i_tia          out  quiescent current of one TIA pair (A)
//
// Time: a fixed step dt (plusarg DT, default 0.5 ns) on the grid t = n dt. The
// inputs are sampled at the grid points, so a driver should change them away
// from the grid (tb_pudrx changes them half a step before). The outputs change
// at the grid points.
//
// Simulator: Verilator (--binary --timing) through scripts/model_run.py, which
// says why: Icarus Verilog (iverilog -g2012) runs these sources to the same
// printed figures, noise included, but about 200 times slower. The code keeps to
// what both accept (no strings in case statements, no `+ 0.5` rounding: casts
// from real to integer round already).
//
// Parameters are read at time 0 from plusargs +NAME=value (SI units). Required:
//   RSW, DUTY, TEMP_K, ICORE, T_WAKE, VDD, and for each TIA, prefix I_ and Q_:
//   A0, GO, CO, FG, RF, CF, CBB, VCM, EN (the two-port and noise); VT0, VG0, AF,
//   GRES, ISN, VTN, NN, LN, VKN, MN, ISP, VTP, NP, LP, VKP, MP, GBP (the inverter);
//   GS, CT (the rail); GCM, GCMT, ICM (the CMFB)
// Optional: RS (50), CDC (100e-12, the RF port's DC block), KV (sin(pi d)/(pi d)
//   unless given > 0), VCM_PD (each TIA's V_CM), F_LO (printed only), DT (0.5e-9).
// A missing required parameter stops the run with a fatal error naming it.
//
// Module parameters: NOISE_SRC = 1 turns on the source part of R_th's noise,
// NOISE_RX = 1 the receiver's own (switches, R_F, amplifier); SEED seeds the
// instance's Gaussian generator. Every instance with any noise on draws all of
// its noise numbers in the same order, so two instances with one SEED share the
// same source-noise record (the nf test compares them).
`timescale 1ps/1ps

module pudrx_model #(
  parameter int NOISE_SRC = 0,
  parameter int NOISE_RX  = 0,
  parameter int SEED      = 1
) (
  input  real        rf_re,
  input  real        rf_im,
  input  logic       pd,
  input  logic [3:0] trim,
  output real        bbi_p,
  output real        bbi_n,
  output real        bbq_p,
  output real        bbq_n,
  output real        i_tia
);

  localparam real PI  = 3.14159265358979323846;
  localparam real K_B = 1.380649e-23;   // Boltzmann constant (J/K)
  localparam real T0  = 290.0;          // noise-figure reference temperature (K)

  // ---------------------------------------------------------------- parameters
  real rs, c_dc, rsw, duty, kv_arg, temp_k, icore, t_wake, f_lo, vcm_pd_arg, dt, vdd;
  // per TIA: index 0 = I TIA (halves I_P, I_N), 1 = Q TIA (halves Q_P, Q_N)
  real a0 [0:1], g_o [0:1], c_o [0:1], f_g [0:1], r_f [0:1], c_f [0:1], c_bb [0:1];
  real vcm [0:1], e_n [0:1], vcm_pd [0:1];
  real vt0 [0:1], vg0 [0:1], a_f [0:1], g_res [0:1], g_s [0:1], c_t [0:1];
  real g_cm [0:1], g_cmt [0:1], i_cmx [0:1];
  real dev_n [0:1][0:6], dev_p [0:1][0:6];   // I_S, V_T0, n, lam, V_K, m, gam
  longint dt_ps, t_wake_ps;

  function real req(input string name);
    real v;
    if (!$value$plusargs({name, "=%f"}, v))
      $fatal(1, "pudrx_model: required parameter %s missing (plusarg +%s=value)", name, name);
    return v;
  endfunction

  function real opt(input string name, input real dflt);
    real v;
    if (!$value$plusargs({name, "=%f"}, v)) v = dflt;
    return v;
  endfunction

  task read_params;
    string pfx [0:1];
    pfx[0] = "I_";
    pfx[1] = "Q_";
    rs     = opt("RS", 50.0);
    c_dc   = opt("CDC", 100.0e-12);
    rsw    = req("RSW");
    duty   = req("DUTY");
    kv_arg = opt("KV", 0.0);
    temp_k = req("TEMP_K");
    icore  = req("ICORE");
    t_wake = req("T_WAKE");
    vdd    = req("VDD");
    f_lo   = opt("F_LO", 433.0e6);
    dt     = opt("DT", 0.5e-9);
    for (int p = 0; p < 2; p++) begin
      a0[p]   = req({pfx[p], "A0"});
      g_o[p]  = req({pfx[p], "GO"});
      c_o[p]  = req({pfx[p], "CO"});
      f_g[p]  = req({pfx[p], "FG"});
      r_f[p]  = req({pfx[p], "RF"});
      c_f[p]  = req({pfx[p], "CF"});
      c_bb[p] = req({pfx[p], "CBB"});
      vcm[p]  = req({pfx[p], "VCM"});
      e_n[p]  = req({pfx[p], "EN"});
      vt0[p]  = req({pfx[p], "VT0"});
      vg0[p]  = req({pfx[p], "VG0"});
      a_f[p]  = req({pfx[p], "AF"});
      g_res[p] = req({pfx[p], "GRES"});
      dev_n[p][0] = req({pfx[p], "ISN"});
      dev_n[p][1] = req({pfx[p], "VTN"});
      dev_n[p][2] = req({pfx[p], "NN"});
      dev_n[p][3] = req({pfx[p], "LN"});
      dev_n[p][4] = req({pfx[p], "VKN"});
      dev_n[p][5] = req({pfx[p], "MN"});
      dev_n[p][6] = 0.0;
      dev_p[p][0] = req({pfx[p], "ISP"});
      dev_p[p][1] = req({pfx[p], "VTP"});
      dev_p[p][2] = req({pfx[p], "NP"});
      dev_p[p][3] = req({pfx[p], "LP"});
      dev_p[p][4] = req({pfx[p], "VKP"});
      dev_p[p][5] = req({pfx[p], "MP"});
      dev_p[p][6] = req({pfx[p], "GBP"});
      g_s[p]   = req({pfx[p], "GS"});
      c_t[p]   = req({pfx[p], "CT"});
      g_cm[p]  = req({pfx[p], "GCM"});
      g_cmt[p] = req({pfx[p], "GCMT"});
      i_cmx[p] = req({pfx[p], "ICM"});
    end
    vcm_pd_arg = opt("VCM_PD", -1.0);
    for (int p = 0; p < 2; p++) vcm_pd[p] = (vcm_pd_arg >= 0.0) ? vcm_pd_arg : vcm[p];
    if (duty <= 0.0 || duty > 0.25)
      $fatal(1, "pudrx_model: DUTY = %g outside (0, 0.25]", duty);
    dt_ps = longint'(dt * 1.0e12);
    if (dt_ps < 2 || (dt_ps % 2) != 0 || (real'(dt_ps) - dt * 1.0e12) > 1.0e-6
        || (dt * 1.0e12 - real'(dt_ps)) > 1.0e-6)
      $fatal(1, "pudrx_model: DT = %g s must be a whole even number of picoseconds", dt);
    t_wake_ps = longint'(t_wake * 1.0e12);
  endtask

  // --------------------------------------------------------------------- mixer
  // Baseband equivalent of the 4-phase switching mixer (architecture, Budgets):
  // path k (0: BI_P, 1: BQ_P, 2: BI_N, 3: BQ_N) conducts for a fraction d of each
  // LO period, centred on phase k pi/2. While the baseband node averages
  // (R_th C_BB >> T_LO) it sees a Thevenin source
  //   V_th,k = K_V Re{ env exp(-j k pi/2) },  K_V = sin(pi d)/(pi d)
  // (0.900 = 2 sqrt2/pi at d = 1/4), through R_th = (R_s + R_sw)/d (the source and
  // the switch, each connected for a fraction d of the time). The four paths meet
  // at the RF node, which the application's DC block C_DC leaves floating at DC:
  // the Thevenin sources stand on a common node v_c, which their currents charge,
  //   C_DC v_c' = -sum_k (V_th,k + v_c - x_k) / R_th,
  // so the baseband common mode is held at high frequency and free at DC, as the
  // TIAs' self-bias and CMFB set it.
  real kv, rth;
  real vc, vc1, vc_pred, i_rf;          // v_c at steps n and n-1, its prediction, sum of currents

  // ---------------------------------------------------------------- TIA halves
  // Half k, as its two-port measured on the transistors (scripts/model.py): input
  // node x (deviation from the input CM) with C_BB to ground, fed from V_th,k
  // through R_th; R_F || C_F from the output y (deviation from V_CM) to x; the
  // amplifier a native follower, gain a_f and one pole f_g (g, its output
  // deviation referred to x), into the inverter's gates G = V_G0 + a_f g; the
  // output's capacitance C_O (the inverter's drains, the 1 pF load, the wiring):
  //   C_BB x' + C_F (x - y)' = (V_th + v_c - x)/R_th + (y - x)/R_F + i_cm + i_sw + i_nF
  //   C_O  y' + C_F (y - x)' = i_inv(G, y, v) - G_res y + (x - y)/R_F - i_nF
  //   g' = 2 pi f_g (x + e_n - g),   v_o = V_CM + y
  // The inverter: its PMOS from the rail VDDT = V_T0 + v, its NMOS from VSS, each
  // as a forward EKV current times a drain law,
  //   I(V_GS, V_DS, V_SB) = I_S F((V_GS - V_T0 - gam V_SB) / (n U_T))
  //                         (1 + lam V_DS) r / (1 + |r|^m)^(1/m),  r = V_DS / V_K,
  //   F(u) = ln^2(1 + e^(u/2)),
  //   i_P = I(VDDT - G, VDDT - v_o, VDD - VDDT),  i_N = I(G, v_o, 0),
  //   i_inv = (i_P - i_P0) - (i_N - i_N0), the currents taken from their values
  //   at rest. The output's room is in the drain laws: up, VDDT - v_o; down, v_o.
  // a_f and G_res make the small-signal g_m and output conductance at rest the
  // two-port's A0 G_O and G_O, so the conversion gain is the linear model's.
  // The rail VDDT: one PMOS current source, its current I_S0 - G_S v, into both
  // inverters' PMOS and the rail's capacitance C_T (the decoupling among it):
  //   C_T v' = -G_S v - (i_P,P - i_P0) - (i_P,N - i_P0)
  // Under a large differential swing the two halves' supply currents carry an
  // even part that the fixed source cannot supply, so VDDT falls and takes the
  // room up with it.
  // The CMFB: a current into each input,
  //   i_cm = I_CM tanh((G_CM (y_P + y_N)/2 - G_CMT v) / I_CM),
  // against the outputs' common mode and its target VDDT/2 (G_CMT about G_CM/2).
  //
  // Integration: second-order backward differentiation (BDF2) on the charges
  // C_BB x, C_O y, C_F (x - y), C_T v and on g, a fixed step dt:
  //   q'(n+1) ~ (3 q(n+1) - 4 q(n) + q(n-1)) / (2 dt).
  // Why implicit: the follower's pole f_g lies at 0.5 to 0.95 GHz over
  // the corners, so 2 pi f_g dt is 1.6 to 3.0 at dt = 0.5 ns: forward Euler and
  // the explicit Runge-Kutta methods are unstable on such a pole, and the
  // trapezoidal rule, though stable, rings from step to step on it. BDF2 is
  // A-stable and damps it (L-stable), and is second order, so the baseband
  // response (1 to 22 MHz) keeps its accuracy.
  // Per step, x and g of each half follow in closed form from the two outputs and
  // v, so each TIA is three equations in (y_P, y_N, v), solved by Newton's method with the
  // exact Jacobian and steps held under 50 mV (20 mV on v). A step under
  // 1e-9 V ends the iteration; no step is accepted unconverged: after 60
  // iterations the run stops with a fatal error.
  localparam real Q_E         = 1.602176634e-19;  // elementary charge (C)
  localparam real NEWTON_STEP = 1.0e-9;           // V, Newton step that ends the iteration
  real alpha;                              // 3 / (2 dt)
  real u_t;                                // kT/q at the corner
  real wg [0:1];                           // 2 pi f_g
  real i_n0 [0:1], i_p0 [0:1];             // inverter currents at rest
  // state of half k at steps n and n-1: x, y, g and w = x - y (across C_F);
  // of TIA p: the rail's deviation v
  real xs [0:3], xs1 [0:3], ys [0:3], ys1 [0:3], gs [0:3], gs1 [0:3];
  real ws [0:3], ws1 [0:3], vs [0:1], vs1 [0:1];

  function real softplus(input real z);
    return ((z > 0.0) ? z : 0.0) + $ln(1.0 + $exp((z > 0.0) ? -z : z));
  endfunction

  // I(V_GS, V_DS, V_SB) of TIA p's inverter NMOS (is_p = 0) or PMOS (is_p = 1),
  // and its partial derivatives by V_GS, V_DS and V_SB
  task automatic device(input int p, input bit is_p, input real vgs, input real vds,
                        input real vsb, output real i, output real di_g, output real di_d,
                        output real di_b);
    real i_s, v_t, n, lam, v_k, m, gam, u, l, f, df, r, e, sh, dr, ddr;
    i_s = is_p ? dev_p[p][0] : dev_n[p][0];
    v_t = is_p ? dev_p[p][1] : dev_n[p][1];
    n   = is_p ? dev_p[p][2] : dev_n[p][2];
    lam = is_p ? dev_p[p][3] : dev_n[p][3];
    v_k = is_p ? dev_p[p][4] : dev_n[p][4];
    m   = is_p ? dev_p[p][5] : dev_n[p][5];
    gam = is_p ? dev_p[p][6] : dev_n[p][6];
    u    = (vgs - v_t - gam * vsb) / (n * u_t);
    l    = softplus(0.5 * u);
    f    = l * l;
    df   = l / (1.0 + $exp(-0.5 * u));               // F'(u)
    r    = vds / v_k;
    e    = ((r < 0.0) ? -r : r) ** m;
    sh   = (1.0 + e) ** (1.0 / m);
    dr   = (1.0 + lam * vds) * r / sh;               // drain law
    ddr  = lam * r / sh + (1.0 + lam * vds) / (v_k * sh * (1.0 + e));
    i    = i_s * f * dr;
    di_g = i_s * df / (n * u_t) * dr;
    di_d = i_s * f * ddr;
    di_b = -gam * di_g;
  endtask

  // ---------------------------------------------------------------------- noise
  // White Gaussian sources, one-sided densities S, sampled once a step with
  // variance S / (2 dt) (flat up to 1 / (2 dt)). Per half:
  //   source part of R_th   4 k T0 R_s / d       (V^2/Hz, in series with R_th)
  //   switch part of R_th   4 k T  R_sw / d      (V^2/Hz, in series with R_th)
  //   R_F                   4 k T / R_F          (A^2/Hz, from the output into x)
  //   amplifier             E_N^2                (V^2/Hz, at the amplifier's input)
  // T0 = 290 K (the noise figure's reference), T the corner's temperature. The
  // two sources in series with R_th enter as the currents e/R_th into x. E_N
  // holds all the TIA's noise but R_F's, referred to the amplifier's input from
  // .noise with R_th' = 200 + 4 R_sw at each input (scripts/model.py).
  // Generator: xorshift64* (Vigna), seeded through splitmix64 from SEED, and
  // Box-Muller; the same SEED repeats the same numbers in every run.
  real sig_src [0:1], sig_sw [0:1], sig_rf [0:1], sig_en [0:1];   // per-step standard deviations
  longint unsigned rng;
  real gauss_spare;
  bit  gauss_has_spare;

  function longint unsigned splitmix64(input longint unsigned z0);
    longint unsigned z;
    z = z0 + 64'h9E3779B97F4A7C15;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    return z ^ (z >> 31);
  endfunction

  function real urand();          // uniform on (0, 1]
    rng = rng ^ (rng >> 12);
    rng = rng ^ (rng << 25);
    rng = rng ^ (rng >> 27);
    return (real'((rng * 64'h2545F4914F6CDD1D) >> 11) + 1.0) * (2.0 ** -53);
  endfunction

  function real gauss();          // standard normal, Box-Muller in pairs
    real r, th;
    if (gauss_has_spare) begin
      gauss_has_spare = 1'b0;
      return gauss_spare;
    end
    r  = $sqrt(-2.0 * $ln(urand()));
    th = 2.0 * PI * urand();
    gauss_spare     = r * $sin(th);
    gauss_has_spare = 1'b1;
    return r * $cos(th);
  endfunction

  // ------------------------------------------------------------- derived values
  task derive;
    real di_g, di_d, di_b;
    kv  = (kv_arg > 0.0) ? kv_arg : $sin(PI * duty) / (PI * duty);
    rth = (rs + rsw) / duty;
    alpha = 1.5 / dt;
    u_t = K_B * temp_k / Q_E;
    for (int p = 0; p < 2; p++) begin
      wg[p]      = 2.0 * PI * f_g[p];
      sig_src[p] = $sqrt(4.0 * K_B * T0 * rs / duty / (2.0 * dt)) / rth;
      sig_sw[p]  = $sqrt(4.0 * K_B * temp_k * rsw / duty / (2.0 * dt)) / rth;
      sig_rf[p]  = $sqrt(4.0 * K_B * temp_k / r_f[p] / (2.0 * dt));
      sig_en[p]  = e_n[p] / $sqrt(2.0 * dt);
      device(p, 1'b0, vg0[p], vcm[p], 0.0, i_n0[p], di_g, di_d, di_b);
      device(p, 1'b1, vt0[p] - vg0[p], vt0[p] - vcm[p], vdd - vt0[p], i_p0[p], di_g, di_d, di_b);
    end
    rng = splitmix64(longint'(SEED));
    if (rng == 0) rng = 64'h1;
    gauss_has_spare = 1'b0;
  endtask

  task reset_states;
    for (int k = 0; k < 4; k++) begin
      xs[k] = 0.0; xs1[k] = 0.0; ys[k] = 0.0; ys1[k] = 0.0;
      gs[k] = 0.0; gs1[k] = 0.0; ws[k] = 0.0; ws1[k] = 0.0;
    end
    for (int p = 0; p < 2; p++) begin vs[p] = 0.0; vs1[p] = 0.0; end
    vc = 0.0; vc1 = 0.0;
  endtask

  // One BDF2 step of the four halves, inputs sampled now. With h(q) =
  // (2 q(n) - q(n-1)/2) / dt, BDF2 reads q' = alpha q - h(q); per half
  //   g = a_g x + b_g,              a_g = w_g / (alpha + w_g),
  //                                 b_g = (w_g e_n + h(g)) / (alpha + w_g)
  //   g11 x + kf w = r1 + i_cm,     g11 = alpha C_BB + 1/R_th, kf = alpha C_F + 1/R_F,
  //                                 r1 = C_BB h(x) + C_F h(w) + V_th/R_th + i_sw + i_nF
  //   alpha C_O y - kf w - i_inv + G_res y = r2,
  //                                 r2 = C_O h(y) - C_F h(w) - i_nF
  // with w = x - y: x = (r1 + i_cm + kf y) / (g11 + kf); per TIA
  //   (alpha C_T + G_S) v + (i_P,P - i_P0) + (i_P,N - i_P0) = C_T h(v).
  real nz_src [0:3], nz_sw [0:3], nz_nf [0:3], nz_ea [0:3];

  task step;
    real vc_new;
    for (int k = 0; k < 4; k++) begin
      // noise of this step (drawn whenever any group is on, in a fixed order)
      nz_src[k] = 0.0; nz_sw[k] = 0.0; nz_nf[k] = 0.0; nz_ea[k] = 0.0;
      if (NOISE_SRC != 0 || NOISE_RX != 0) begin
        nz_src[k] = sig_src[k % 2] * gauss();
        nz_sw[k]  = sig_sw[k % 2]  * gauss();
        nz_nf[k]  = sig_rf[k % 2]  * gauss();
        nz_ea[k]  = sig_en[k % 2]  * gauss();
        if (NOISE_SRC == 0) nz_src[k] = 0.0;
        if (NOISE_RX == 0) begin nz_sw[k] = 0.0; nz_nf[k] = 0.0; nz_ea[k] = 0.0; end
      end
    end
    // the RF node's common mode: predicted for the halves, then its BDF2 step from
    // the currents they draw (it moves over tens of steps, R_th C_DC / 4)
    vc_pred = 2.0 * vc - vc1;
    i_rf = 0.0;
    for (int p = 0; p < 2; p++) step_tia(p);
    vc_new = (4.0 * vc - vc1 - 2.0 * dt * i_rf / c_dc) / 3.0;
    vc1 = vc;
    vc  = vc_new;
  endtask

  // TIA p: halves p (P side, path p) and p + 2 (N side, path p + 2)
  task step_tia(input int p);
    real vth, ag, g11, kf, dx, hv, cv;
    real vt_k [0:1], bg [0:1], r1 [0:1], r2 [0:1], y [0:1], x [0:1];
    real jac [0:2][0:2], res [0:2], del [0:2];
    real v, ycm, arg, th, icm, dcm, dxy, dxo, dxv, dgy, dgo, dgv;
    real ya, ta, ga, i_n, n_g, n_d, n_b, i_p, p_g, p_d, p_b, ii_g, ii_y, ii_t, ip_g, ip_y, ip_t;
    real det, scale, big;
    int  k, it;
    bit  done;
    ag  = wg[p] / (alpha + wg[p]);
    g11 = alpha * c_bb[p] + 1.0 / rth;
    kf  = alpha * c_f[p] + 1.0 / r_f[p];
    dx  = 1.0 / (g11 + kf);
    hv  = (2.0 * vs[p] - 0.5 * vs1[p]) / dt;
    cv  = alpha * c_t[p] + g_s[p];
    for (int j = 0; j < 2; j++) begin
      k = p + 2 * j;
      // mixer: Thevenin source of path k
      if (k == 0)      vth =  kv * rf_re;
      else if (k == 1) vth =  kv * rf_im;
      else if (k == 2) vth = -kv * rf_re;
      else             vth = -kv * rf_im;
      vt_k[j] = vth + vc_pred;
      bg[j] = (wg[p] * nz_ea[k] + (2.0 * gs[k] - 0.5 * gs1[k]) / dt) / (alpha + wg[p]);
      r1[j] = (c_bb[p] * (2.0 * xs[k] - 0.5 * xs1[k]) + c_f[p] * (2.0 * ws[k] - 0.5 * ws1[k])) / dt
              + vt_k[j] / rth + nz_src[k] + nz_sw[k] + nz_nf[k];
      r2[j] = (c_o[p] * (2.0 * ys[k] - 0.5 * ys1[k]) - c_f[p] * (2.0 * ws[k] - 0.5 * ws1[k])) / dt
              - nz_nf[k];
      y[j]  = 2.0 * ys[k] - ys1[k];
    end
    v = 2.0 * vs[p] - vs1[p];
    done = 1'b0;
    for (it = 0; it < 60 && !done; it++) begin
      // CMFB current into each input and its slopes
      ycm = 0.5 * (y[0] + y[1]);
      arg = (g_cm[p] * ycm - g_cmt[p] * v) / i_cmx[p];
      th  = (arg > 20.0) ? 1.0 : ((arg < -20.0) ? -1.0 : $tanh(arg));
      icm = i_cmx[p] * th;
      dcm = 1.0 - th * th;
      res[2] = cv * v - c_t[p] * hv;
      jac[2][0] = 0.0; jac[2][1] = 0.0; jac[2][2] = cv;
      for (int j = 0; j < 2; j++) begin
        x[j] = (r1[j] + icm + kf * y[j]) * dx;
        dxy  = (kf + 0.5 * dcm * g_cm[p]) * dx;     // dx_j / dy_j
        dxo  = 0.5 * dcm * g_cm[p] * dx;            // dx_j / dy_other
        dxv  = -dcm * g_cmt[p] * dx;                // dx_j / dv
        ga   = vg0[p] + a_f[p] * (ag * x[j] + bg[j]);
        dgy  = a_f[p] * ag * dxy;
        dgo  = a_f[p] * ag * dxo;
        dgv  = a_f[p] * ag * dxv;
        ya   = vcm[p] + y[j];
        ta   = vt0[p] + v;
        device(p, 1'b0, ga, ya, 0.0, i_n, n_g, n_d, n_b);
        device(p, 1'b1, ta - ga, ta - ya, vdd - ta, i_p, p_g, p_d, p_b);
        // i_P's slopes by G, v_o and VDDT; i_inv's
        ip_g = -p_g;
        ip_y = -p_d;
        ip_t = p_g + p_d - p_b;
        ii_g = ip_g - n_g;
        ii_y = ip_y - n_d;
        ii_t = ip_t;
        res[j] = alpha * c_o[p] * y[j] - kf * (x[j] - y[j])
                 - ((i_p - i_p0[p]) - (i_n - i_n0[p])) + g_res[p] * y[j] - r2[j];
        jac[j][j]     = alpha * c_o[p] - kf * (dxy - 1.0) - (ii_g * dgy + ii_y) + g_res[p];
        jac[j][1 - j] = -kf * dxo - ii_g * dgo;
        jac[j][2]     = -kf * dxv - (ii_g * dgv + ii_t);
        res[2]       += i_p - i_p0[p];
        jac[2][j]    += ip_g * dgy + ip_y;
        jac[2][1 - j] += ip_g * dgo;
        jac[2][2]    += ip_g * dgv + ip_t;
      end
      // Newton step by Cramer's rule, held under 50 mV (20 mV on v)
      det = jac[0][0] * (jac[1][1] * jac[2][2] - jac[1][2] * jac[2][1])
          - jac[0][1] * (jac[1][0] * jac[2][2] - jac[1][2] * jac[2][0])
          + jac[0][2] * (jac[1][0] * jac[2][1] - jac[1][1] * jac[2][0]);
      if (det == 0.0)
        $fatal(1, "pudrx_model: singular Jacobian in TIA %0d at %0t ps", p, $time);
      del[0] = -(res[0] * (jac[1][1] * jac[2][2] - jac[1][2] * jac[2][1])
               - jac[0][1] * (res[1] * jac[2][2] - jac[1][2] * res[2])
               + jac[0][2] * (res[1] * jac[2][1] - jac[1][1] * res[2])) / det;
      del[1] = -(jac[0][0] * (res[1] * jac[2][2] - jac[1][2] * res[2])
               - res[0] * (jac[1][0] * jac[2][2] - jac[1][2] * jac[2][0])
               + jac[0][2] * (jac[1][0] * res[2] - res[1] * jac[2][0])) / det;
      del[2] = -(jac[0][0] * (jac[1][1] * res[2] - res[1] * jac[2][1])
               - jac[0][1] * (jac[1][0] * res[2] - res[1] * jac[2][0])
               + res[0] * (jac[1][0] * jac[2][1] - jac[1][1] * jac[2][0])) / det;
      big = 0.0;
      for (int q = 0; q < 2; q++) begin
        if (del[q] / 0.05 > big) big = del[q] / 0.05;
        if (-del[q] / 0.05 > big) big = -del[q] / 0.05;
      end
      if (del[2] / 0.02 > big) big = del[2] / 0.02;
      if (-del[2] / 0.02 > big) big = -del[2] / 0.02;
      scale = (big > 1.0) ? 1.0 / big : 1.0;
      y[0] += scale * del[0];
      y[1] += scale * del[1];
      v    += scale * del[2];
      if (big * 0.05 < NEWTON_STEP) done = 1'b1;
    end
    if (!done)
      $fatal(1, "pudrx_model: Newton did not converge in TIA %0d at %0t ps", p, $time);
    // the converged step's CMFB current and inputs
    ycm = 0.5 * (y[0] + y[1]);
    arg = (g_cm[p] * ycm - g_cmt[p] * v) / i_cmx[p];
    th  = (arg > 20.0) ? 1.0 : ((arg < -20.0) ? -1.0 : $tanh(arg));
    icm = i_cmx[p] * th;
    for (int j = 0; j < 2; j++) begin
      k = p + 2 * j;
      x[j] = (r1[j] + icm + kf * y[j]) * dx;
      i_rf += (vt_k[j] - x[j]) / rth;
      xs1[k] = xs[k]; xs[k] = x[j];
      ws1[k] = ws[k]; ws[k] = x[j] - y[j];
      ys1[k] = ys[k]; ys[k] = y[j];
      gs1[k] = gs[k]; gs[k] = ag * x[j] + bg[j];
    end
    vs1[p] = vs[p]; vs[p] = v;
  endtask

  // ----------------------------------------------------------- bias and trim
  // i_tia: quiescent current of one TIA pair (I or Q), 208 units of I_ref per pair
  // (circuits: pudrx_tia, follower sinks 2 x 50, rail source 100, CMFB tail 8) with
  // I_ref = I_core (0.70 + 0.04 code) from the trim DAC; zero in power-down (the
  // keeper's fraction of a microamp is left out). The gain, bandwidth and noise
  // parameters are those measured at the corner's chosen trim code: they do not
  // follow trim in this model. An unknown trim bit counts as 0.
  always @(pd or trim or icore) begin
    if (pd === 1'b1) i_tia = 0.0;
    else             i_tia = 208.0 * icore * (0.70 + 0.04 * real'(int'(trim)));
  end

  // ----------------------------------------------------------- power-down, run
  // PD = 1 (sampled at the grid): outputs at V_CM_PD, states reset. After PD
  // falls the outputs stay at V_CM_PD for T_WAKE (the transistors' wake-up time)
  // and the model then runs from rest at V_CM. A model whose PD is low from time
  // 0 runs at once (power-on and bias start-up are not modelled). While PD is
  // high the model waits without stepping, so idle instances cost no time.
  longint t_run_ps;

  task drive_outputs;
    bbi_p = vcm[0] + ys[0];
    bbq_p = vcm[1] + ys[1];
    bbi_n = vcm[0] + ys[2];
    bbq_n = vcm[1] + ys[3];
  endtask

  task drive_silent;
    bbi_p = vcm_pd[0]; bbi_n = vcm_pd[0];
    bbq_p = vcm_pd[1]; bbq_n = vcm_pd[1];
  endtask

  initial begin
    read_params();
    derive();
    reset_states();
    drive_outputs();
    t_run_ps = 0;
    forever begin
      #(dt_ps - ($time % dt_ps));            // to the next grid point
      if (pd === 1'b1) begin
        reset_states();
        drive_silent();
        wait (pd !== 1'b1);
        t_run_ps = $time + t_wake_ps;
      end else if ($time < t_run_ps) begin
        drive_silent();
      end else begin
        step();
        drive_outputs();
      end
    end
  end

endmodule
