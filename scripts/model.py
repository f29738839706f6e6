#!/usr/bin/env python3
"""Model bench of pudrx (row model_gain, stretch row nf_blocker), run by signoff as a command bench.

For the corner that signoff sets up ($SIGNOFF_HEADER: models, temperature, supply, seed;
$SIGNOFF_NETLIST: the listed cells, the drawn core from its extraction), this script

1. measures the real-number model's parameters from quick transistor runs of the blocks,
   each after the trim search (benches/trim_search.inc), never from the conversion gain or
   the gain drop the model is compared with:
   - TIA (I from the extracted core, Q from its schematic): with every switch off, AC
     currents into the TIA's inputs and then into its outputs give the half's two-port
     Y from 10 kHz to 1 GHz: R_F and C_F from the feedback admittance Y_F = -Y_12, C_BB
     from Y_11 + Y_12, the amplifier's transconductance g_m = Y_21 - Y_12 (A0 = g_m / G_O,
     its pole f_g where |g_m| falls by 3 dB) and the output's G_O + s C_O = Y_22 + Y_12;
     a DC sweep of differential input current gives the amplifier's transfer, whose
     unloaded output (R_F's current taken out through G_O) against -A0 v_x sets the limit
     L(u) = u / (1 + |u / V|^P)^(1/P) on each side (V and P fitted where the incremental
     gain falls from 98 % to 20 %); .noise with R_th' = 200 + 4 R_sw at each input (the
     noise bench's source) gives the output noise density, from which the amplifier's
     input-referred density E_N follows once R_th' and R_F are taken out through the
     two-port;
   - mixer: R_sw of phase 0 held on (as the gain bench measures it); then, with the LO
     running and the four baseband nodes held at their V_CM, the switch current's
     average with a differential offset on BI_P / BI_N gives R_th, so the effective
     conduction duty d = (R_s + R_sw) / R_th, and the held nodes' averaged currents with
     the -40 dBm tone at 0 and 180 deg give the mixer's Thevenin voltage factor
     K_V = V_th / V_s (sin(pi d) / (pi d) for ideal windows; 0.900 at d = 1/4);
   - wake-up: the wake bench's measurement (benches/wake.inc) gives T_WAKE;
2. runs the transistors' conversion gain as the gain bench does (benches/gain.inc);
3. writes the parameters to model_params.txt in its run folder and runs the model
   (scripts/model_run.py: the gain test and the noise figure with a 0 dBm blocker);
4. prints gain_error_db = |CG model - CG transistors| (row model_gain), nf_blocker_db
   (stretch row), both gains, nf_db without the blocker and every parameter.

It exits non-zero when a simulation fails or a figure is missing.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import spice

ROOT = Path(__file__).resolve().parent.parent
K_B = 1.380649e-23
R_S = 50.0
DELTA = 5e-3          # differential offset on BI_P / BI_N for the mixer's R_th, V
# the loaded gain A(f) in place at these frequencies (written as ngspice and the keys read them)
A_FREQS = ("1e4", "1e5", "1e6", "3e6", "1e7", "3e7", "1e8", "3e8", "1e9")


def fail(msg):
    print(f"model.py: {msg}", file=sys.stderr)
    sys.exit(1)


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def deck(name, body):
    """One ngspice deck of this bench (scripts/spice.py: the corner, the listed cells, the
    top and the common stimulus), then the bench's own lines; returns its path."""
    path = folder() / f"model_{name}.sp"
    path.write_text(spice.receiver(f"pudrx model bench, {name} (scripts/model.py)", body,
                                   "model.py"))
    return path


def ngspice(path):
    return spice.run(path, "model.py")


def commit():
    """The commit the run is made at, and whether the work tree differed from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit (no git)"
    return f"commit {head}" + (" plus uncommitted changes" if dirty else "")


def need(fig, *keys):
    for key in keys:
        if key not in fig or not math.isfinite(fig[key]):
            fail(f"figure {key} missing or not finite")
    return [fig[k] for k in keys]


# ---------------------------------------------------------------- TIA and R_sw deck
# Probes: AC currents into a TIA's inputs (m_*in) or outputs (m_*out), differential; a DC
# current between the inputs for the transfer; R_th' at the I inputs for .noise only
# (1 Tohm when off), AC-grounded through 1 F so that their DC stays free.
TIA_DECK = """
.param m_iin = 0 m_iout = 0 m_qin = 0 m_qout = 0 m_idc = 0 m_qdc = 0 m_rth = 1e12
iminp 0 xdut.bi_p DC 0 AC {m_iin}
iminn 0 xdut.bi_n DC 0 AC {-m_iin}
imonp 0 bbi_p DC 0 AC {m_iout}
imonn 0 bbi_n DC 0 AC {-m_iout}
iqinp 0 xdut.bq_p DC 0 AC {m_qin}
iqinn 0 xdut.bq_n DC 0 AC {-m_qin}
iqonp 0 bbq_p DC 0 AC {m_qout}
iqonn 0 bbq_n DC 0 AC {-m_qout}
imdc xdut.bi_n xdut.bi_p DC {m_idc}
iqdc xdut.bq_n xdut.bq_p DC {m_qdc}
rmthp xdut.bi_p MTHP {m_rth}
cmthp MTHP 0 1
rmthn xdut.bi_n MTHN {m_rth}
cmthn MTHN 0 1
.include {root}/benches/trim_search.inc
.control
set num_threads=1
echo "ngbehavior: $ngbehavior"
let m_icore = $trim_irep / 10 / (0.70 + 0.04 * $trim_code)
echo "icore = $&m_icore"
echo "trim = $trim_code"
alterparam lo_run = 0
alterparam rf_on = 0
* R_sw and V_CM of phase 0 held on, as the gain bench
alterparam ip_dc = 1
alterparam qn_dc = 1
alterparam rsw_ac = 1
reset
op
let m_vx = v(xdut.bi_p)
echo "vcm_in_v = $&m_vx"
ac lin 1 1e3 1e3
let m_rsw = mag(v(rf) - v(xdut.bi_p))
echo "rsw_ohm = $&m_rsw"
set m_rsw = "$&m_rsw"
alterparam ip_dc = 0
alterparam qn_dc = 0
alterparam rsw_ac = 0
{tia}
* output noise of the I TIA with R_th' = 200 + 4 R_sw at each input (the noise bench's source)
let m_rthn = 200 + 4 * $m_rsw
set m_rthn = "$&m_rthn"
alterparam m_rth = $m_rthn
alterparam m_iin = 1
reset
op
noise v(bbi_p, bbi_n) iminp lin 1 1e6 1e6
let m_s = onoise_spectrum^2
let m_snv = sqrt(m_s) * 1e9
echo "noise_rth_ohm = $m_rthn"
echo "noise_out_nv = $&m_snv"
.endc
"""

# one TIA path (tag i or q): the operating point, the two-port at each frequency (a
# current into the inputs gives Z11 and Z21, then into the outputs Z12 and Z22), then the
# DC transfer
TIA_OP = """
* {tag} TIA: operating point and two-port, every switch off
alterparam m_{tag}in = 1
reset
op
let m_vo = v(bb{tag}_p)
let m_vx = v(xdut.b{tag}_p)
echo "{tag}_vcm_out_v = $&m_vo"
echo "{tag}_vcm_in_v = $&m_vx"
"""
TIA_PORT = """alterparam m_{tag}in = {into_in}
alterparam m_{tag}out = {into_out}
reset
op
foreach m_f {freqs}
  ac lin 1 $m_f $m_f
  let m_zx = v(xdut.b{tag}_p)
  let m_zo = v(bb{tag}_p)
  let m_a1 = real(m_zx)
  let m_a2 = imag(m_zx)
  let m_a3 = real(m_zo)
  let m_a4 = imag(m_zo)
  echo "{tag}_{zx}re_$m_f = $&m_a1"
  echo "{tag}_{zx}im_$m_f = $&m_a2"
  echo "{tag}_{zo}re_$m_f = $&m_a3"
  echo "{tag}_{zo}im_$m_f = $&m_a4"
end
"""
TIA_DC = """alterparam m_{tag}in = 0
alterparam m_{tag}out = 0
reset
dc {src} -180u 180u 3u
wrdata model_dc_{tag}.txt v(xdut.b{tag}_p) v(bb{tag}_p)
"""


def tia_deck():
    freqs = " ".join(A_FREQS)
    paths = ""
    for tag, src in (("i", "imdc"), ("q", "iqdc")):
        paths += TIA_OP.format(tag=tag)
        paths += TIA_PORT.format(tag=tag, into_in=1, into_out=0, zx="z11", zo="z21", freqs=freqs)
        paths += TIA_PORT.format(tag=tag, into_in=0, into_out=1, zx="z12", zo="z22", freqs=freqs)
        paths += TIA_DC.format(tag=tag, src=src)
    body = TIA_DECK.replace("{tia}", paths).replace("{root}", str(ROOT))
    return deck("tia", body)


# ---------------------------------------------------------------- mixer deck
# The four baseband nodes held at their own V_CM (BI_P / BI_N offset by +-m_d); the held
# sources' currents are the switches' (and, at DC, the TIAs'). At t = 0 every bench clock
# is low, so every switch is off and the operating point holds the TIAs' share alone.
MIXER_DECK = """
.param m_vi = 0.6 m_vq = 0.6 m_d = 0
vhip xdut.bi_p 0 {m_vi + m_d}
vhin xdut.bi_n 0 {m_vi - m_d}
vhqp xdut.bq_p 0 {m_vq}
vhqn xdut.bq_n 0 {m_vq}
.include {root}/benches/trim_search.inc
.control
set num_threads=1
alterparam m_vi = {vi}
alterparam m_vq = {vq}
let x_f = @vflo[dc]
let x_t1 = {settle} / x_f
let x_t2 = ({settle} + {cycles}) / x_f
let x_m = 1 / (20 * x_f)
set x_t1 = "$&x_t1"
set x_t2 = "$&x_t2"
set x_tm = "$&x_m"
let x_v = @vvsrf[dc]
echo "mix_vs = $&x_v"
save i(vhip) i(vhin) i(vhqp) i(vhqn)
{runs}.endc
"""

# runs a and b: the tone at 0 and 180 deg, no offset; run c: no tone, offset m_d
MIXER_RUN = """alterparam rf_on = {on}
alterparam rf_ph = {ph}
alterparam m_d = {d}
reset
tran 10p $x_t2 0 $x_tm
"""
MIXER_MEAS = """meas tran x_avg avg i(v{src}) from=$x_t1 to=$x_t2
let x_0 = i(v{src})[0]
echo "mix_{run}_{src}_avg = $&x_avg"
echo "mix_{run}_{src}_t0 = $&x_0"
"""


def mixer_deck(vi, vq, settle=10, cycles=20):
    runs = ""
    for run, on, ph, d in (("a", 1, 0, 0), ("b", 1, 180, 0), ("c", 0, 0, DELTA)):
        runs += MIXER_RUN.format(on=on, ph=ph, d=f"{d:g}")
        runs += "".join(MIXER_MEAS.format(src=src, run=run) for src in ("hip", "hin", "hqp", "hqn"))
    body = (MIXER_DECK.replace("{root}", str(ROOT))
            .replace("{vi}", f"{vi:.6f}").replace("{vq}", f"{vq:.6f}")
            .replace("{settle}", str(settle)).replace("{cycles}", str(cycles))
            .replace("{runs}", runs))
    return deck("mixer", body)


WAKE_DECK = """
.include {root}/benches/trim_search.inc
.control
set wake_pre = 0
set wake_vpre = 0
set wake_tag = ""
.endc
.include {root}/benches/wake.inc
"""

GAIN_DECK = """
.include {root}/benches/trim_search.inc
.include {root}/benches/gain.inc
"""


def fit_limit(points, what):
    """V and P of the smooth limit on one side from (excursion, relative gain) points."""
    points = sorted(points)
    half = None
    for (y1, g1), (y2, g2) in zip(points, points[1:]):
        if g1 > 0.5 >= g2:
            half = y1 + (y2 - y1) * (g1 - 0.5) / (g1 - g2)
            break
    if half is None:
        fail(f"{what}: the DC sweep does not reach half the incremental gain")
    used = [(y, g) for y, g in points if 0.2 <= g <= 0.98 and y <= 1.2 * half]
    if len(used) < 5:
        fail(f"{what}: too few points between 0.98 and 0.2 of the gain")
    best = None
    for k in range(40, 801):
        p = k / 20
        v = half / (1 - 0.5 ** (p / (p + 1))) ** (1 / p)
        err = sum((g - max(0.0, 1 - (y / v) ** p) ** (1 + 1 / p)) ** 2 for y, g in used)
        if best is None or err < best[0]:
            best = (err, v, p)
    return best[1], best[2]


# ---------------------------------------------------------------- parameters
def tia_params(fig, tag, temp_k):
    """One TIA half's parameters from the deck's two-port, DC transfer and noise
    (docstring, step 1). With Y the half's admittance matrix (x: input, o: output):
    Y_F = -Y_12 (R_F || C_F), Y_11 + Y_12 = the input's shunt (C_BB), g_m = Y_21 - Y_12
    (the amplifier's transconductance, with its pole f_g), Y_22 + Y_12 = G_O + s C_O (its
    output conductance and the output's capacitance, the 1 pF load among it);
    A0 = g_m0 / G_O."""
    def y_at(f):
        z = [[complex(*need(fig, f"{tag}_{n}re_{f}", f"{tag}_{n}im_{f}")) for n in row]
             for row in (("z11", "z12"), ("z21", "z22"))]
        det = z[0][0] * z[1][1] - z[0][1] * z[1][0]
        return [[z[1][1] / det, -z[0][1] / det], [-z[1][0] / det, z[0][0] / det]]

    ys = {f: y_at(f) for f in A_FREQS}
    w = {f: 2 * math.pi * float(f) for f in A_FREQS}
    y_f = {f: -ys[f][0][1] for f in A_FREQS}
    g_m = {f: ys[f][1][0] - ys[f][0][1] for f in A_FREQS}
    y_o = {f: ys[f][1][1] + ys[f][0][1] for f in A_FREQS}
    y_x = {f: ys[f][0][0] + ys[f][0][1] for f in A_FREQS}
    r_f = 1 / y_f["1e4"].real
    c_f = y_f["1e6"].imag / w["1e6"]
    c_bb = y_x["1e6"].imag / w["1e6"]
    gm0 = g_m["1e4"].real
    g_o = y_o["1e4"].real
    c_o = y_o["1e7"].imag / w["1e7"]
    if min(r_f, c_f, c_bb, gm0, g_o, c_o) <= 0:
        fail(f"{tag} TIA: a two-port element came out non-positive "
             f"(R_F {r_f:g}, C_F {c_f:g}, C_BB {c_bb:g}, g_m {gm0:g}, G_O {g_o:g}, C_O {c_o:g})")
    # f_g: where |g_m| has fallen to g_m0 / sqrt(2), interpolated in log-log
    f_g = None
    target = gm0 / math.sqrt(2)
    for k1, k2 in zip(A_FREQS, A_FREQS[1:]):
        g1, g2 = abs(g_m[k1]), abs(g_m[k2])
        if g1 >= target > g2:
            t = math.log(g1 / target) / math.log(g1 / g2)
            f_g = float(k1) * (float(k2) / float(k1)) ** t
            break
    if f_g is None:
        fail(f"{tag} TIA: |g_m| does not fall to g_m0/sqrt(2) below {A_FREQS[-1]} Hz")
    a0 = gm0 / g_o
    # DC transfer: the amplifier's unloaded output y = v_o - i_F / G_O (i_F the current
    # R_F draws from the output) against u = -A0 (v_x - v_x0)
    path = folder() / f"model_dc_{tag}.txt"
    if not path.exists():
        fail(f"{path} missing (the DC sweep did not run)")
    rows = [list(map(float, line.split())) for line in path.read_text().split("\n") if line.strip()]
    if len(rows) < 50:
        fail(f"{path}: too few points")
    vx = [r[1] for r in rows]
    vs = [r[3] - (r[1] - r[3]) / (r_f * g_o) for r in rows]
    i0 = min(range(len(rows)), key=lambda k: abs(rows[k][0]))
    inc = []
    for k in range(1, len(rows) - 1):
        dvx = vx[k + 1] - vx[k - 1]
        if dvx == 0:
            fail(f"{path}: flat input at point {k}")
        inc.append((vs[k] - vs[i0], -(vs[k + 1] - vs[k - 1]) / dvx))
    a_dc = min(inc, key=lambda p: abs(p[0]))[1]
    # the limit L(u) = u / (1 + |u / V|^P)^(1/P) has incremental gain
    # g(y) = (1 - |y / V|^P)^(1 + 1/P) at output excursion y: V is the asymptote of the
    # swing and P its sharpness. Each side is fitted to the measured g / A_dc between 0.98
    # and 0.2, V from the half-gain point for each trial P.
    v_up, p_up = fit_limit([(y, g / a_dc) for y, g in inc if y > 0], f"{tag} TIA, upper side")
    v_dn, p_dn = fit_limit([(-y, g / a_dc) for y, g in inc if y < 0], f"{tag} TIA, lower side")
    p = {"A0": a0, "GO": g_o, "CO": c_o, "FG": f_g, "RF": r_f, "CF": c_f, "CBB": c_bb,
         "VCM": need(fig, f"{tag}_vcm_out_v")[0], "VUP": v_up, "VDN": v_dn,
         "PUP": p_up, "PDN": p_dn, "A_DC": a_dc,
         "A_INPLACE": abs(ys["1e4"][1][0] / ys["1e4"][1][1])}
    if tag == "i":
        # E_N from the output noise with R_th' at each input: the resistors' parts taken
        # out through the two-port at 1 MHz, the rest referred to the amplifier's input
        r_thn, s_nv = need(fig, "noise_rth_ohm", "noise_out_nv")
        s_out = (s_nv * 1e-9) ** 2
        y = ys["1e6"]
        y11 = y[0][0] + 1 / r_thn
        det = y11 * y[1][1] - y[0][1] * y[1][0]
        t_x = -y[1][0] / det                      # current into x
        t_f = -(y11 + y[1][0]) / det              # current from o to x (R_F's noise)
        t_e = -g_m["1e6"] * y11 / det             # voltage in series with g_m's input
        res = s_out / 2 - 4 * K_B * temp_k * (abs(t_x) ** 2 / r_thn + abs(t_f) ** 2 / r_f)
        if res <= 0:
            fail("I TIA: the resistors' noise exceeds the measured output noise")
        p["EN"] = math.sqrt(res) / abs(t_e)
    return p


def mixer_params(fig, r_sw):
    """R_th, the effective duty and K_V from the held-node runs (docstring, step 1)."""
    def cur(run, src):
        avg, t0 = need(fig, f"mix_{run}_{src}_avg", f"mix_{run}_{src}_t0")
        return avg, t0
    # offset run c against tone runs a and b (whose mean holds the same offsets): the
    # switches' current, with the TIAs' DC share (t = 0, switches off) taken out
    sw = {}
    for src in ("hip", "hin"):
        c_avg, c_t0 = cur("c", src)
        a_avg, a_t0 = cur("a", src)
        b_avg, b_t0 = cur("b", src)
        sw[src] = (c_avg - c_t0) - ((a_avg + b_avg) / 2 - (a_t0 + b_t0) / 2)
    # i(vh*) flows from the node into the source: the offset drives -i out of BI_P
    i_diff = -(sw["hip"] - sw["hin"]) / 2
    if i_diff <= 0:
        fail(f"mixer: no switch current from the offset ({i_diff:g} A)")
    r_th = DELTA / i_diff
    # the tone: Norton current into each held node, per half, I and Q
    half = {}
    for src in ("hip", "hin", "hqp", "hqn"):
        half[src] = (cur("a", src)[0] - cur("b", src)[0]) / 2
    i_i = (half["hip"] - half["hin"]) / 2
    i_q = (half["hqp"] - half["hqn"]) / 2
    v_s = need(fig, "mix_vs")[0]
    k_v = r_th * math.hypot(i_i, i_q) / v_s
    duty = (R_S + r_sw) / r_th
    return {"RTH": r_th, "DUTY": duty, "KV": k_v,
            "KV_WINDOWS": math.sin(math.pi * duty) / (math.pi * duty)}


def main():
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--params-only", action="store_true",
                    help="measure and print the parameters; no transistor gain, no model")
    args = ap.parse_args()
    temp_c = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(temp_c):
        fail("SIGNOFF_TEMP is not set (run through signoff)")
    temp_k = temp_c + 273.15

    tia = ngspice(tia_deck())
    r_sw, icore = need(tia, "rsw_ohm", "icore")
    p_i = tia_params(tia, "i", temp_k)
    p_q = tia_params(tia, "q", temp_k)
    vi, vq = need(tia, "i_vcm_in_v", "q_vcm_in_v")
    mix = mixer_params(ngspice(mixer_deck(vi, vq)), r_sw)
    wake = ngspice(deck("wake", WAKE_DECK.replace("{root}", str(ROOT))))
    t_wake = need(wake, "t_wake_us")[0] * 1e-6

    params = {"RS": R_S, "RSW": r_sw, "DUTY": mix["DUTY"], "KV": mix["KV"],
              "TEMP_K": temp_k, "ICORE": icore, "T_WAKE": t_wake,
              "F_LO": 433e6, "TRIM": need(tia, "trim")[0]}
    for tag, p in (("I", p_i), ("Q", p_q)):
        for key in ("A0", "GO", "CO", "FG", "RF", "CF", "CBB", "VCM", "VUP", "VDN", "PUP", "PDN"):
            params[f"{tag}_{key}"] = p[key]
    # the Q TIA is the same circuit as the I TIA; its noise is taken as the I TIA's
    params["I_EN"] = params["Q_EN"] = p_i["EN"]
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    lines = [f"# pudrx model parameters at corner {corner}, generated: written by "
             "scripts/model.py (bench model or modelparams of signoff/pudrx.toml; make "
             f"model-params) from transistor runs of the blocks at {commit()}; do not edit"]
    lines += [f"{k} = {v:.6g}" for k, v in params.items()]
    (folder() / "model_params.txt").write_text("\n".join(lines) + "\n")
    for k, v in params.items():
        print(f"p_{k.lower()} = {v:.6g}")
    print(f"p_rth = {mix['RTH']:.6g}")
    print(f"p_kv_windows = {mix['KV_WINDOWS']:.6g}")
    for tag, p in (("i", p_i), ("q", p_q)):
        print(f"p_{tag}_a_dc = {p['A_DC']:.6g}")
        print(f"p_{tag}_a_inplace = {p['A_INPLACE']:.6g}")
    if args.params_only:
        return

    cg_tr = need(ngspice(deck("gain", GAIN_DECK.replace("{root}", str(ROOT)))),
                 "conv_gain_db")[0]
    out = folder() / "model"
    proc = subprocess.run([sys.executable, str(ROOT / "scripts/model_run.py"),
                           "--params", str(folder() / "model_params.txt"),
                           "--out", str(out), "--tests", "gain,nf"],
                          capture_output=True, text=True)
    (folder() / "model_run.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        fail(f"the model's run failed; see {folder() / 'model_run.log'}")
    model = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", proc.stdout, re.M):
        try:
            model[name] = float(value)
        except ValueError:
            fail(f"unparsed model figure: {name} = {value}")
    cg_model, nf, nf_blk = need(model, "conv_gain_db", "nf_db", "nf_blocker_db")
    print(f"cg_transistor_db = {cg_tr:.4f}")
    print(f"cg_model_db = {cg_model:.4f}")
    print(f"nf_db = {nf:.3f}")
    print(f"nf_blocker_db = {nf_blk:.3f}")
    print(f"gain_error_db = {abs(cg_model - cg_tr):.4f}")


if __name__ == "__main__":
    main()
