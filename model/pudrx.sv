// pudrx_model: real-number model of the pudrx receiver front end (433 MHz,
// mixer-first, 4-phase passive mixer into two pseudo-differential TIAs).
//
// What it carries: conversion gain, the baseband bandwidth of the TIA loop, the
// output swing limit that compresses the gain under a blocker, and noise (the
// source, the switches, R_F and the amplifier). What it leaves out: the LO and
// its harmonics (the mixer is its baseband equivalent, so harmonic folding,
// LO feedthrough and the input match are not here), flicker noise, mismatch,
// DC offsets, supply and the bias loops.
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
// printed figures, noise included, but about 70 times slower. The code keeps to
// what both accept (no strings in case statements, no `+ 0.5` rounding: casts
// from real to integer round already).
//
// Parameters are read at time 0 from plusargs +NAME=value (SI units). Required:
//   RSW, DUTY, TEMP_K, ICORE, T_WAKE, and for each TIA, prefix I_ and Q_:
//   A0, GO, CO, FG, RF, CF, CBB, VCM, VUP, VDN, PUP, PDN, EN
// Optional: RS (50), KV (sin(pi d)/(pi d) unless given > 0), VCM_PD (each TIA's
//   V_CM), F_LO (printed only), DT (0.5e-9).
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
  real rs, rsw, duty, kv_arg, temp_k, icore, t_wake, f_lo, vcm_pd_arg, dt;
  // per TIA: index 0 = I TIA (halves I_P, I_N), 1 = Q TIA (halves Q_P, Q_N)
  real a0 [0:1], g_o [0:1], c_o [0:1], f_g [0:1], r_f [0:1], c_f [0:1], c_bb [0:1];
  real vcm [0:1], vup [0:1], vdn [0:1], pup [0:1], pdn [0:1], e_n [0:1], vcm_pd [0:1];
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
    rsw    = req("RSW");
    duty   = req("DUTY");
    kv_arg = opt("KV", 0.0);
    temp_k = req("TEMP_K");
    icore  = req("ICORE");
    t_wake = req("T_WAKE");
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
      vup[p]  = req({pfx[p], "VUP"});
      vdn[p]  = req({pfx[p], "VDN"});
      pup[p]  = req({pfx[p], "PUP"});
      pdn[p]  = req({pfx[p], "PDN"});
      e_n[p]  = req({pfx[p], "EN"});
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
  // the switch, each connected for a fraction d of the time).
  real kv, rth;

  // ---------------------------------------------------------------- TIA halves
  // Half k, as its two-port measured on the transistors (scripts/model.py): input
  // node x (deviation from the input CM) with C_BB to ground, fed from V_th,k
  // through R_th; R_F || C_F from the output y to x; the amplifier (native
  // follower + inverter) a transconductance g_m = A0 G_O with one pole f_g (the
  // follower driving the inverter's gates), into the output's capacitance C_O
  // (the inverter's drains, the 1 pF load, the wiring) and its conductance, G_O
  // for small swings. The inverter limits the output swing: its output
  // conductance rises as the output nears its rails, the current G_O N(y) with
  //   N(y) = y / (1 - |y / V|^P)^(1/P),  V, P = V_up, P_up above V_CM and
  //          V_dn, P_dn below,
  // so the static transfer is y = L(-A0 g), L the inverse of N:
  //   L(u) = u / (1 + |u / V|^P)^(1/P),  L(0) = 0, L'(0) = 1, |L| < V,
  // whose incremental gain at an excursion y is (1 - |y / V|^P)^(1 + 1/P), fitted
  // to the amplifier's DC transfer on each side (a tanh with the same half-gain
  // point kept 74 % of the gain at 0.3 V where the transistors keep 94 %):
  //   C_BB x' + C_F (x - y)' = (V_th - x)/R_th + (y - x)/R_F + i_sw + i_nF
  //   C_O  y' + C_F (y - x)' = -A0 G_O g - G_O N(y) + (x - y)/R_F - i_nF
  //   g' = 2 pi f_g (x + e_n - g),   v_o = V_CM + y
  // The transconductance itself stays linear: a blocker at 21.65 MHz moves the
  // input by tens of millivolts and the inverter's current with it, into C_F,
  // while the output moves little (limiting the drive A0 g in place of the
  // output took the gain drop at -6 dBm to 8 dB). At low frequency the loaded
  // gain is (A0 G_O - 1/R_F) / (G_O + 1/R_F), the transistors' in-place gain;
  // above about 30 MHz the output follows the input through C_F (the in-place
  // gain tends to C_F / (C_F + C_O)), which a voltage amplifier with one pole
  // cannot show.
  //
  // Integration: second-order backward differentiation (BDF2) on the charges
  // C_BB x, C_O y, C_F (x - y) and on g, a fixed step dt:
  //   q'(n+1) ~ (3 q(n+1) - 4 q(n) + q(n-1)) / (2 dt).
  // Why implicit: the transconductance's pole f_g lies at 0.5 to 0.95 GHz over
  // the corners, so 2 pi f_g dt is 1.6 to 3.0 at dt = 0.5 ns: forward Euler and
  // the explicit Runge-Kutta methods are unstable on such a pole, and the
  // trapezoidal rule, though stable, rings from step to step on it. BDF2 is
  // A-stable and damps it (L-stable), and is second order, so the baseband
  // response (1 to 22 MHz) keeps its accuracy: from dt = 0.5 to 0.25 ns the
  // gains did not move and B1dB and the 21.65 MHz rejection moved 0.010 and
  // 0.013 dB at tt and ff_hot (scripts/model_run.py --dt; README, The
  // real-number model).
  // Per step, x, w = x - y and g are linear in y, so the output node's equation
  // is one equation F(y) = 0 with F'(y) = m + G_O N'(y), m > 0: strictly
  // increasing on -V_dn < y < V_up, where N runs from -inf to +inf, so it has
  // one root, found by Newton's method kept inside a bracket (bisection where a
  // Newton step would leave it).
  // A Newton step under 1e-7 V ends the iteration (the convergence is quadratic,
  // so the value taken is within about 1e-13 V), as does a bracket under
  // 1e-10 V. No step is accepted unconverged: after 60 iterations the run stops
  // with a fatal error.
  localparam real NEWTON_STEP = 1.0e-7;   // V, Newton step that ends the iteration
  localparam real NEWTON_TOL  = 1.0e-10;  // V, bracket width that ends it
  real alpha;                            // 3 / (2 dt)
  real wg [0:1];                         // 2 pi f_g
  // state of half k at steps n and n-1: x, y, g and w = x - y (across C_F)
  real xs [0:3], xs1 [0:3], ys [0:3], ys1 [0:3], gs [0:3], gs1 [0:3];
  real ws [0:3], ws1 [0:3];

  // N(y) of TIA p (the output's limiting conductance law, divided by G_O) and N'(y)
  function real nlim(input real y, input int p);
    real v, e, a;
    v = (y >= 0.0) ? vup[p] : vdn[p];
    e = (y >= 0.0) ? pup[p] : pdn[p];
    a = (y >= 0.0) ? y : -y;
    nlim = y * ((1.0 - (a / v) ** e) ** (-1.0 / e));
  endfunction

  function real dnlim(input real y, input int p);
    real v, e, a;
    v = (y >= 0.0) ? vup[p] : vdn[p];
    e = (y >= 0.0) ? pup[p] : pdn[p];
    a = (y >= 0.0) ? y : -y;
    dnlim = (1.0 - (a / v) ** e) ** (-1.0 - 1.0 / e);
  endfunction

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
    kv  = (kv_arg > 0.0) ? kv_arg : $sin(PI * duty) / (PI * duty);
    rth = (rs + rsw) / duty;
    alpha = 1.5 / dt;
    for (int p = 0; p < 2; p++) begin
      wg[p]      = 2.0 * PI * f_g[p];
      sig_src[p] = $sqrt(4.0 * K_B * T0 * rs / duty / (2.0 * dt)) / rth;
      sig_sw[p]  = $sqrt(4.0 * K_B * temp_k * rsw / duty / (2.0 * dt)) / rth;
      sig_rf[p]  = $sqrt(4.0 * K_B * temp_k / r_f[p] / (2.0 * dt));
      sig_en[p]  = e_n[p] / $sqrt(2.0 * dt);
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
  endtask

  // One BDF2 step of the four halves, inputs sampled now. With h(q) =
  // (2 q(n) - q(n-1)/2) / dt, BDF2 reads q' = alpha q - h(q):
  //   g = a_g x + b_g,              a_g = w_g / (alpha + w_g),
  //                                 b_g = (w_g e_n + h(g)) / (alpha + w_g)
  //   g11 x + kf w = r1,            g11 = alpha C_BB + 1/R_th, kf = alpha C_F + 1/R_F,
  //                                 r1 = C_BB h(x) + C_F h(w) + V_th/R_th + i_sw + i_nF
  //   alpha C_O y - kf w + A0 G_O g + G_O N(y) = r2,
  //                                 r2 = C_O h(y) - C_F h(w) - i_nF
  // with w = x - y: x = (r1 + kf y) / (g11 + kf).
  localparam real EDGE = 1.0e-9;          // V, how close to V the bracket may come
  task step;
    real vth, i_src, i_sw, i_nf, ea;
    real ag, bg, g11, kf, gm, r1, r2, dx, m, yl, yh;
    real y, lo, hi, f, df, yn, x, w;
    int p, it;
    bit  done;
    for (int k = 0; k < 4; k++) begin
      p = k % 2;
      // mixer: Thevenin source of path k
      if (k == 0)      vth =  kv * rf_re;
      else if (k == 1) vth =  kv * rf_im;
      else if (k == 2) vth = -kv * rf_re;
      else             vth = -kv * rf_im;
      // noise of this step (drawn whenever any group is on, in a fixed order)
      i_src = 0.0; i_sw = 0.0; i_nf = 0.0; ea = 0.0;
      if (NOISE_SRC != 0 || NOISE_RX != 0) begin
        i_src = sig_src[p] * gauss();
        i_sw  = sig_sw[p]  * gauss();
        i_nf  = sig_rf[p]  * gauss();
        ea    = sig_en[p]  * gauss();
        if (NOISE_SRC == 0) i_src = 0.0;
        if (NOISE_RX == 0) begin i_sw = 0.0; i_nf = 0.0; ea = 0.0; end
      end
      ag  = wg[p] / (alpha + wg[p]);
      bg  = (wg[p] * ea + (2.0 * gs[k] - 0.5 * gs1[k]) / dt) / (alpha + wg[p]);
      g11 = alpha * c_bb[p] + 1.0 / rth;
      kf  = alpha * c_f[p] + 1.0 / r_f[p];
      gm  = a0[p] * g_o[p];
      r1  = (c_bb[p] * (2.0 * xs[k] - 0.5 * xs1[k]) + c_f[p] * (2.0 * ws[k] - 0.5 * ws1[k])) / dt
            + vth / rth + i_src + i_sw + i_nf;
      r2  = (c_o[p] * (2.0 * ys[k] - 0.5 * ys1[k]) - c_f[p] * (2.0 * ws[k] - 0.5 * ws1[k])) / dt
            - i_nf;
      dx  = kf / (g11 + kf);
      // F(y) = alpha C_O y - kf (x - y) + gm (a_g x + b_g) + G_O N(y) - r2, slope
      // m + G_O N'(y), m = alpha C_O + kf (1 - dx) + gm a_g dx
      m   = alpha * c_o[p] + kf * (1.0 - dx) + gm * ag * dx;
      yl  = -vdn[p] + EDGE;
      yh  =  vup[p] - EDGE;
      lo  = yl; hi = yh;
      y   = 2.0 * ys[k] - ys1[k];
      if (y <= lo || y >= hi) y = ys[k];
      x   = (r1 + kf * y) / (g11 + kf);
      f   = alpha * c_o[p] * y - kf * (x - y) + gm * (ag * x + bg) + g_o[p] * nlim(y, p) - r2;
      done = 1'b0;
      for (it = 0; it < 60 && !done; it++) begin
        if (f > 0.0) hi = y; else lo = y;
        df = m + g_o[p] * dnlim(y, p);
        yn = y - f / df;
        if (yn <= lo || yn >= hi) yn = 0.5 * (lo + hi);          // bisect
        else if ((yn - y) < NEWTON_STEP && (y - yn) < NEWTON_STEP) done = 1'b1;
        y = yn;
        x = (r1 + kf * y) / (g11 + kf);
        f = alpha * c_o[p] * y - kf * (x - y) + gm * (ag * x + bg) + g_o[p] * nlim(y, p) - r2;
        if (hi - lo < NEWTON_TOL) done = 1'b1;
      end
      if (!done)
        $fatal(1, "pudrx_model: Newton did not converge in half %0d at %0t ps", k, $time);
      w = x - y;
      xs1[k] = xs[k]; xs[k] = x;
      ws1[k] = ws[k]; ws[k] = w;
      ys1[k] = ys[k]; ys[k] = y;
      gs1[k] = gs[k]; gs[k] = ag * x + bg;
    end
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
