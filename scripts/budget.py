#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# budget.py  mixer and TIA equations against the benches
# ------------------------------------------------------------------------------
import argparse
import cmath
import math
import sys

GAMMA = 2 / math.pi ** 2


# ------------------------------------------------------------------------------ budget
# 4 phases of 25 % duty, the baseband nodes averaging, no capacitance at the RF node but
# the pad, which is added beside Z_in.
#   R_th = 4 (R_s + R_sw)             Z_BB = R_F / (1 + A)
#   Z_T  = A Z_BB / (1 + Z_BB / R_th) CG   = 3.6 Z_T / R_th
#   R_sh = 4.3 (R_s + R_sw)           Z_in = R_sh || (R_sw + gamma Z_BB)
# This Z_in puts R_sw in the branch beside R_sh. The N-path solution below has it in
# series, R_sw + R_sh || gamma Z_BB, which reads 2.6 ohm higher at the tt figures.
def budget(a, r_f, r_sw, r_s, c_pad, f_lo):
    r_th = 4 * (r_s + r_sw)
    z_bb = r_f / (1 + a)
    z_t = a * z_bb / (1 + z_bb / r_th)
    r_sh = 4.3 * (r_s + r_sw)
    branch = r_sw + GAMMA * z_bb
    z_in = r_sh * branch / (r_sh + branch)
    z_pin = 1 / (1 / z_in + 2j * math.pi * f_lo * c_pad)
    return {"r_th": r_th, "z_bb": z_bb, "cg_db": 20 * math.log10(3.6 * z_t / r_th),
            "z_in": z_in, "z_pin": z_pin}


# ------------------------------------------------------------------------------ N-path
# Four paths, each conducting a window d T through R_sw (d <= 1/4), the baseband nodes
# averaging (V_k held over the period), the source R_s and a capacitance C at the RF
# node, pad included. In the 1 - 4d of the period between windows the node sees only
# R_s and C.
#
# A drive V_s e^(jwt) makes every waveform turn by j each quarter period:
#   v(t + T/4) = j v(t),  V_k = j^k V_0
# so one quarter is solved, window 0 on [0, dT) and the dead time on [dT, T/4):
#   C v' = G_s (V_s e^(jwt) - v) + G_b (V_b - v)
# with G_b = G_sw = 1/R_sw, V_b = V_0 in the window and G_b = 0 in the dead time. Each piece
# is v = v_inf + (v(t0) - v_inf(t0)) e^(-(t - t0) / tau), tau = C / (G_s + G_b),
#   v_inf(t) = G_s V_s e^(jwt) / (G_s + G_b + jwC) + G_b V_b / (G_s + G_b)
# The unknowns v(0) and V_0 follow from
#   v(T/4) = j v(0)                                   (the turn)
#   (G_sw / T) int_window (v - V_0) dt = V_0 / Z_BB   (the baseband node's charge)
# and the pin's fundamental from
#   V_1 = (4 / T) int_0^(T/4) v e^(-jwt) dt,  Z_in = R_s V_1 / (V_s - V_1)
# Where C = 0 the node follows the source and the window, and
#   Z_in = (R_th / 4) (Z_BB + R_th) / (R_th + (1 - s^2) Z_BB) - R_s
#   R_th = (R_s + R_sw) / d,  s = sin(pi d) / (pi d)
# which at d = 1/4 is R_sw + R_sh || gamma Z_BB, R_sh = (8/pi^2) / (1 - 8/pi^2) (R_s + R_sw).
def piece(v0, t0, t1, w, cap, g_s, v_s, g_b, v_b):
    """One stretch of the RF node's waveform: v(t1), int v dt and int v e^(-jwt) dt."""
    g = g_s + g_b
    k = g_s * v_s / (g + 1j * w * cap)
    dc = g_b * v_b / g if g_b else 0
    step = v0 - k * cmath.exp(1j * w * t0) - dc
    rate = g / cap
    span = t1 - t0
    fall = math.exp(-rate * span)
    v1 = k * cmath.exp(1j * w * t1) + dc + step * fall
    mean = (k * (cmath.exp(1j * w * t1) - cmath.exp(1j * w * t0)) / (1j * w)
            + dc * span + step * (1 - fall) / rate)
    fund = (k * span + dc * (cmath.exp(-1j * w * t0) - cmath.exp(-1j * w * t1)) / (1j * w)
            + step * cmath.exp(-1j * w * t0) * (1 - cmath.exp(-(rate + 1j * w) * span))
            / (rate + 1j * w))
    return v1, mean, fund


def quarter(v0, v_bb, v_s, r_s, r_sw, duty, cap, f_lo):
    """The quarter period from v(0) = v0: v(T/4), int_window v dt, int v e^(-jwt) dt."""
    w = 2 * math.pi * f_lo
    t_win = duty / f_lo
    t_q = 0.25 / f_lo
    v1, mean, fund = piece(v0, 0, t_win, w, cap, 1 / r_s, v_s, 1 / r_sw, v_bb)
    if t_q > t_win:
        v1, _, fund_dead = piece(v1, t_win, t_q, w, cap, 1 / r_s, v_s, 0, 0)
        fund += fund_dead
    return v1, mean, fund


def solve(r_s, r_sw, duty, cap, f_lo, z_bb=None, v_held=None, v_s=1.0):
    """v(0), V_0 and the quarter's integrals in the turning steady state: V_0 from the
    TIA (z_bb) or held (v_held)."""
    # each result is linear in (v(0), V_0, V_s): three runs give the coefficients
    base = quarter(0, 0, v_s, r_s, r_sw, duty, cap, f_lo)
    by_v0 = [x - y for x, y in zip(quarter(1, 0, v_s, r_s, r_sw, duty, cap, f_lo), base)]
    by_bb = [x - y for x, y in zip(quarter(0, 1, v_s, r_s, r_sw, duty, cap, f_lo), base)]
    g = f_lo / r_sw
    t_win = duty / f_lo
    # turn: by_v0[0] x + by_bb[0] V + base[0] = j x
    # charge: g (by_v0[1] x + by_bb[1] V + base[1] - t_win V) = V / z_bb, or V = v_held
    a11, a12, b1 = by_v0[0] - 1j, by_bb[0], -base[0]
    if v_held is None:
        a21, a22, b2 = g * by_v0[1], g * (by_bb[1] - t_win) - 1 / z_bb, -g * base[1]
    else:
        a21, a22, b2 = 0, 1, v_held
    det = a11 * a22 - a12 * a21
    x = (b1 * a22 - a12 * b2) / det
    v_bb = (a11 * b2 - a21 * b1) / det
    v1, mean, fund = quarter(x, v_bb, v_s, r_s, r_sw, duty, cap, f_lo)
    return x, v_bb, mean, fund


def npath_zin(r_s, r_sw, duty, cap, z_bb, f_lo):
    """Z_in at the RF node, with the capacitance cap (pad included) at the node."""
    if cap == 0:
        r_th = (r_s + r_sw) / duty
        s = math.sin(math.pi * duty) / (math.pi * duty)
        return complex(r_th / 4 * (z_bb + r_th) / (r_th + (1 - s * s) * z_bb) - r_s)
    _, _, _, fund = solve(r_s, r_sw, duty, cap, f_lo, z_bb=z_bb)
    v_1 = 4 * f_lo * fund
    return r_s * v_1 / (1 - v_1)


def held_rth_kv(r_s, r_sw, duty, cap, f_lo):
    """R_th and K_V as the model bench measures them: baseband nodes held, R_th from an
    offset on them (tone off), K_V = R_th |I| / V_s from the tone (nodes at zero)."""
    _, _, mean, _ = solve(r_s, r_sw, duty, cap, f_lo, v_held=1.0, v_s=0.0)
    i_off = (duty / f_lo - mean) * f_lo / r_sw
    r_th = 1 / i_off.real
    _, _, mean, _ = solve(r_s, r_sw, duty, cap, f_lo, v_held=0.0, v_s=1.0)
    return r_th, r_th * abs(mean * f_lo / r_sw)


# ------------------------------------------------------------------------------ inputs
def value(text, low=None, high=None, above=None):
    try:
        x = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: '{text}'")
    if not math.isfinite(x):
        raise argparse.ArgumentTypeError(f"not a finite number: '{text}'")
    if above is not None and x <= above:
        raise argparse.ArgumentTypeError(f"{x:g} must exceed {above:g}")
    if low is not None and x < low:
        raise argparse.ArgumentTypeError(f"{x:g} is below {low:g}")
    if high is not None and x > high:
        raise argparse.ArgumentTypeError(f"{x:g} is above {high:g}")
    return x


def impedance(text):
    try:
        z = complex(text.replace(" ", ""))
    except ValueError:
        raise argparse.ArgumentTypeError(f"not an impedance such as 55.8-19.8j: '{text}'")
    if not (math.isfinite(z.real) and math.isfinite(z.imag)):
        raise argparse.ArgumentTypeError(f"not a finite impedance: '{text}'")
    return z


def arguments(argv):
    ap = argparse.ArgumentParser(description="mixer and TIA equations against the benches")
    positive = lambda t: value(t, above=0)
    ap.add_argument("--a", type=positive, required=True, help="TIA half's loaded open-loop gain A")
    ap.add_argument("--rf", type=positive, required=True, help="R_F (ohm)")
    ap.add_argument("--rsw", type=positive, required=True, help="R_sw (ohm)")
    # measured at tt on the extracted core, commit 20026d8:
    #   --duty  0.2105    w_duty   signoff sim benches/rfnode.toml lowindow --corner tt
    #   --cnode 843e-15   c_off_ff signoff sim benches/rfnode.toml rfcap --corner tt
    ap.add_argument("--duty", type=lambda t: value(t, above=0, high=0.25), required=True,
                    help="each path's conduction window as a fraction of the LO period "
                         "(tt: 0.2105, bench lowindow of benches/rfnode.toml)")
    ap.add_argument("--cnode", type=lambda t: value(t, low=0, high=1e-9), required=True,
                    help="the RF node's own capacitance with every switch off, pad not "
                         "included, in F (tt: 843e-15, bench rfcap of benches/rfnode.toml)")
    ap.add_argument("--rs", type=positive, default=50.0, help="source resistance (ohm)")
    ap.add_argument("--cpad", type=lambda t: value(t, low=0, high=1e-9), default=0.5e-12,
                    help="pad capacitance at the RF pin (F)")
    ap.add_argument("--flo", type=positive, default=433e6, help="LO frequency (Hz)")
    ap.add_argument("--bench", type=impedance, help="the s11 bench's Z_in, such as 55.8-19.8j")
    return ap.parse_args(argv)


# ------------------------------------------------------------------------------ report
def cases(args, z_bb):
    """Z_in at the pin with neither measured term, each alone and both."""
    pad = args.cpad
    rows = [("neither (pad only)", 0.25, 0.0), ("duty alone", args.duty, 0.0),
            ("capacitance alone", 0.25, args.cnode), ("both", args.duty, args.cnode)]
    return [(name, duty, c_node,
             npath_zin(args.rs, args.rsw, duty, c_node + pad, z_bb, args.flo))
            for name, duty, c_node in rows]


def ohms(z):
    return f"{z.real:.1f} {'-' if z.imag < 0 else '+'} j{abs(z.imag):.1f}"


def main(argv=None):
    args = arguments(argv)
    p = budget(args.a, args.rf, args.rsw, args.rs, args.cpad, args.flo)
    print(f"r_th_ohm = {p['r_th']:.1f}")
    print(f"z_bb_ohm = {p['z_bb']:.1f}")
    print(f"cg_eq_db = {p['cg_db']:.2f}")
    print(f"zin_eq_ohm = {p['z_in']:.1f}")
    print(f"zin_pin_re_ohm = {p['z_pin'].real:.1f}")
    print(f"zin_pin_im_ohm = {p['z_pin'].imag:.1f}")

    rows = cases(args, p["z_bb"])
    for name, _, _, z in rows:
        key = name.split(" ")[0]
        print(f"zin_{key}_re_ohm = {z.real:.1f}")
        print(f"zin_{key}_im_ohm = {z.imag:.1f}")
    r_th, k_v = held_rth_kv(args.rs, args.rsw, args.duty, args.cnode + args.cpad, args.flo)
    print(f"rth_held_ohm = {r_th:.1f}")
    print(f"kv_held = {k_v:.3f}")

    print()
    print(f"Z_in at the RF pin, {args.flo / 1e6:g} MHz, pad {args.cpad * 1e15:.0f} fF")
    print(f"{'':20}{'duty':>8}{'C_node (fF)':>13}{'Z_in (ohm)':>18}{'to bench (ohm)':>16}")
    lines = [("budget equations", 0.25, None, p["z_pin"])] + rows
    for name, duty, c_node, z in lines:
        c_text = "-" if c_node is None else f"{c_node * 1e15:.0f}"
        off = f"{abs(z - args.bench):.1f}" if args.bench is not None else "-"
        print(f"{name:20}{duty:8.4f}{c_text:>13}{ohms(z):>18}{off:>16}")
    if args.bench is not None:
        print(f"{'s11 bench':20}{'':8}{'':>13}{ohms(args.bench):>18}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
