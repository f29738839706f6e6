#!/usr/bin/env python3
"""Model bench of pudrx (rows model_gain, model_b1db, stretch row nf_blocker), run by signoff as a command bench.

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
     .noise with R_th' = 200 + 4 R_sw at each input (the
     noise bench's source) gives the output noise density, from which the amplifier's
     input-referred density E_N follows once R_th' and R_F are taken out through the
     two-port;
   - inverter, rail and CMFB (each TIA, LO held): the operating point (VDDT, the gates,
     the outputs); then, with the gates, the outputs and VDDT forced there, VDDT's
     capacitance C_T (AC, 1 MHz), the rail source's output conductance G_S and the CMFB's
     input current against VDDT (7 points of +-30 mV) and against the outputs' common
     mode (+-150 mV): G_CMT, G_CM and its limit I_CM; one TIA half alone, its gate,
     output and rail forced, gives each inverter device's current over gate (+-0.15 V),
     output (0 to VDDT) and rail (three values), to which the device law of the model
     is fitted (I_S, V_T0, n, lam, V_K, and gam for the PMOS); the follower's gain a_f
     and the residual output conductance G_res then make the law's small-signal g_m and
     output conductance at rest the two-port's;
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

With --b1db (row model_b1db) it measures the parameters but T_WAKE (no wake run; the
blocker's sweep does not use it) and runs the model's blocker sweep alone: b1db_dbm.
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
# Probes: AC currents into a TIA's inputs (m_*in) or outputs (m_*out), differential;
# R_th' at the I inputs for .noise only
# (1 Tohm when off), AC-grounded through 1 F so that their DC stays free.
TIA_DECK = """
.param m_iin = 0 m_iout = 0 m_qin = 0 m_qout = 0 m_rth = 1e12
iminp 0 xdut.bi_p DC 0 AC {m_iin}
iminn 0 xdut.bi_n DC 0 AC {-m_iin}
imonp 0 bbi_p DC 0 AC {m_iout}
imonn 0 bbi_n DC 0 AC {-m_iout}
iqinp 0 xdut.bq_p DC 0 AC {m_qin}
iqinn 0 xdut.bq_n DC 0 AC {-m_qin}
iqonp 0 bbq_p DC 0 AC {m_qout}
iqonn 0 bbq_n DC 0 AC {-m_qout}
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


def tia_deck():
    freqs = " ".join(A_FREQS)
    paths = ""
    for tag in ("i", "q"):
        paths += TIA_OP.format(tag=tag)
        paths += TIA_PORT.format(tag=tag, into_in=1, into_out=0, zx="z11", zo="z21", freqs=freqs)
        paths += TIA_PORT.format(tag=tag, into_in=0, into_out=1, zx="z12", zo="z22", freqs=freqs)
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
rusage traniter tranpoints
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


# ---------------------------------------------------------------- inverter, rail and CMFB deck
# Each TIA with the LO held (every switch off) and the tone off: first its own operating
# point, then its nets forced through 0.1 mohm from sources set to that point (1 Tohm while
# free): both inverters' gates, both outputs and the rail VDDT. Swept: the inverter
# devices' currents over gate and output at three rail voltages; the rail source's current
# and the CMFB's input current (through R_F, from the inputs' shift) over VDDT; the CMFB's
# over the outputs' common mode; VDDT's capacitance from an AC run at 1 MHz.
INV_DECK = """
.param f_r = 1e12 f_g0 = 0.5 f_y0 = 0.5 f_t0 = 1.0
.include {root}/benches/trim_search.inc
.control
set num_threads=1
alterparam lo_run = 0
alterparam rf_on = 0
{tias}.endc
"""
INV_FORCE = """vfg{tag} FG{tag} 0 {{f_g0}}
rfg{tag}p FG{tag} {gp} {{f_r}}
rfg{tag}n FG{tag} {gn} {{f_r}}
vfy{tag} FY{tag} 0 {{f_y0}}
rfy{tag}p FY{tag} bb{tag}_p {{f_r}}
rfy{tag}n FY{tag} bb{tag}_n {{f_r}}
vft{tag} FT{tag} 0 DC {{f_t0}} AC 1
rft{tag} FT{tag} {vt} {{f_r}}
"""
INV_RUN = """* {tag} TIA: free operating point, then forced
save v({vt}) v({gp}) v(bb{tag}_p) v(xdut.b{tag}_p) v(xdut.b{tag}_n) v({vcmt})
save v(FG{tag}) v(FY{tag}) v(FT{tag}) {ip_dev} {in_dev} {irs_dev} i(vft{tag})
alterparam f_r = 1e12
reset
op
let n_t0 = v({vt})
let n_g0 = v({gp})
let n_y0 = v(bb{tag}_p)
let n_x0 = v(xdut.b{tag}_p)
let n_ip = {ip}
let n_in = {in}
let n_is = {irs}
echo "{tag}_inv_vt0 = $&n_t0"
echo "{tag}_inv_g0 = $&n_g0"
echo "{tag}_inv_y0 = $&n_y0"
echo "{tag}_inv_x0 = $&n_x0"
echo "{tag}_inv_ip0 = $&n_ip"
echo "{tag}_inv_in0 = $&n_in"
echo "{tag}_inv_is0 = $&n_is"
let n_ya = n_y0 - 0.15
let n_yc = n_y0 + 0.15
set n_t0 = "$&n_t0"
set n_g0 = "$&n_g0"
set n_y0 = "$&n_y0"
set n_ya = "$&n_ya"
set n_yc = "$&n_yc"
alterparam f_g0 = $n_g0
alterparam f_y0 = $n_y0
alterparam f_t0 = $n_t0
alterparam f_r = 1e-4
reset
op
let n_ip = {ip}
let n_in = {in}
echo "{tag}_inv_ip0f = $&n_ip"
echo "{tag}_inv_in0f = $&n_in"
ac lin 1 1e6 1e6
let n_ct = -imag(i(vft{tag})) / (2 * pi * 1e6)
echo "{tag}_rail_ct = $&n_ct"
foreach n_k 1 2 3 4 5 6 7
  let n_tt = $n_t0 + 0.01 * ($n_k - 4)
  set n_tts = "$&n_tt"
  alter vft{tag} dc = $n_tts
  op
  let n_is = {irs}
  let n_xc = (v(xdut.b{tag}_p) + v(xdut.b{tag}_n)) / 2
  let n_vc = v({vcmt})
  echo "{tag}_rail_t_$n_k = $n_tts"
  echo "{tag}_rail_is_$n_k = $&n_is"
  echo "{tag}_rail_xc_$n_k = $&n_xc"
  echo "{tag}_rail_vc_$n_k = $&n_vc"
end
alter vft{tag} dc = $n_t0
dc vfy{tag} $n_ya $n_yc 0.005
wrdata model_cmfb_{tag}.txt v(FY{tag}) v(xdut.b{tag}_p) v(xdut.b{tag}_n)
alterparam f_r = 1e12
"""


# The inverter's two devices over gate, output and rail, alone, their terminals forced:
# for the I TIA the P half's two devices as the core's extraction writes them (fingers
# merged, sizes and junctions as drawn), for the Q TIA those of the schematic's half
# (circuits/pudrx_tia.spice). Written per rail voltage.
DEV_DECK = """
vdd VDD 0 {vdd}
vg G 0 0.5
vy Y 0 0.5
vt T 0 1.0
{devices}
.control
set num_threads=1
save v(G) v(Y) v(T) {probe_n} {probe_p}
{runs}.endc
"""
DEV_RUN = """alter vt dc = {t}
dc vg {ga} {gb} 0.005 vy 0 {yb} 0.01
let d_in = abs({probe_n})
let d_ip = abs({probe_p})
wrdata model_dev_{tag}_{k}.txt v(G) v(Y) v(T) d_ip d_in
"""


def dev_deck(tag, vt0, g0, vdd):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    lines = tia_devices(tag, Path(netlist).read_text())
    if lines is None:
        devices = "xh X Y T 0 0 0 VDD 0 pudrx_tia_half\nrg G xh.g 1e-4"
        probes = {"probe_n": "@m.xh.xn.msky130_fd_pr__nfet_01v8_lvt[id]",
                  "probe_p": "@m.xh.xp.msky130_fd_pr__pfet_01v8_lvt[id]"}
    else:
        (n_model, n_par), (p_model, p_par) = lines
        devices = f"xdn Y G 0 0 {n_model} {n_par}\nxdp Y G T VDD {p_model} {p_par}"
        probes = {"probe_n": f"@m.xdn.m{n_model}[id]", "probe_p": f"@m.xdp.m{p_model}[id]"}
    runs = "".join(DEV_RUN.format(t=f"{t:.6f}", ga=f"{g0 - 0.2:.6f}", gb=f"{g0 + 0.2:.6f}",
                                  yb=f"{vt0 + 0.04:.6f}", tag=tag, k=k, **probes)
                   for k, t in enumerate((vt0 - 0.04, vt0, vt0 + 0.02), 1))
    body = (DEV_DECK.replace("{vdd}", f"{vdd:.6f}").replace("{devices}", devices)
            .replace("{probe_n}", probes["probe_n"]).replace("{probe_p}", probes["probe_p"])
            .replace("{runs}", runs))
    path = folder() / f"model_dev_{tag}.sp"
    path.write_text("\n".join([
        f"* pudrx model bench, {tag} TIA inverter devices (scripts/model.py)",
        f".include {header}", f".include {netlist}", body, ".end", ""]))
    return path


def tia_devices(tag, netlist):
    """(model, parameters) of the I TIA's P-half inverter NMOS and PMOS as the core's
    extraction writes them; None for the Q TIA and for a core simulated from its
    schematic, whose half subcircuit the deck uses instead."""
    if tag == "q" or "xtiai_vddt" not in netlist:
        return None
    want = {"n": ("nfet_01v8_lvt", {"bbi_p", "vss"}), "p": ("pfet_01v8_lvt", {"bbi_p", "xtiai_vddt"})}
    found = {}
    for line in netlist.splitlines():
        tok = line.split()
        low = [t.lower() for t in tok]
        if len(tok) < 7 or not low[0].startswith("x") or low[2] != "xtiai_xhp_g":
            continue
        for key, (model, ends) in want.items():
            if low[5] == f"sky130_fd_pr__{model}" and {low[1], low[3]} == ends:
                if key in found:
                    fail(f"two devices in the core's extraction fit the I TIA's inverter {key}")
                found[key] = (low[5], " ".join(tok[6:]))
    if len(found) != 2:
        fail("the I TIA's inverter devices not found in the core's extraction")
    return found["n"], found["p"]


def tia_nets(tag, netlist):
    """The nets and device probes of one TIA: the I TIA from the drawn core (its
    extraction names nets x1_n and numbers devices, so the inverter devices and the rail
    source are found by their terminals), the Q TIA from its schematic."""
    if tag == "q" or "xtiai_vddt" not in netlist:
        base = "xdut.xtiaq" if tag == "q" else "xdut.xcore.xtiai"
        dev = {"ip": f"{base}.xhp.xp.msky130_fd_pr__pfet_01v8_lvt",
               "in": f"{base}.xhp.xn.msky130_fd_pr__nfet_01v8_lvt",
               "irs": f"{base}.xrl.xrs.msky130_fd_pr__pfet_01v8"}
        nets = {"vt": f"{base}.vddt", "gp": f"{base}.xhp.g", "gn": f"{base}.xhn.g",
                "vcmt": f"{base}.vcmt"}
    else:
        found = {}
        want = {"ip": ("pfet_01v8_lvt", "xtiai_xhp_g", {"bbi_p", "xtiai_vddt"}),
                "in": ("nfet_01v8_lvt", "xtiai_xhp_g", {"bbi_p", "vss"}),
                "irs": ("pfet_01v8", "vbp", {"vdda_ti", "xtiai_vddt"})}
        for line in netlist.lower().splitlines():
            tok = line.split()
            if len(tok) < 6 or not tok[0].startswith("x"):
                continue
            for key, (model, gate, ends) in want.items():
                if tok[5] == f"sky130_fd_pr__{model}" and tok[2] == gate and {tok[1], tok[3]} == ends:
                    if key in found:
                        fail(f"two devices in the core's extraction fit the I TIA's {key}")
                    found[key] = (tok[0], tok[5])
        if len(found) != 3:
            fail(f"the I TIA's inverter devices and rail source not found in the core's "
                 f"extraction (found {sorted(found)})")
        dev = {k: f"xdut.xcore.{name}.m{model}" for k, (name, model) in found.items()}
        nets = {"vt": "xdut.xcore.xtiai_vddt", "gp": "xdut.xcore.xtiai_xhp_g",
                "gn": "xdut.xcore.xtiai_xhn_g", "vcmt": "xdut.xcore.xtiai_vcmt"}
    probes = {k: f"abs(@m.{v}[id])" for k, v in dev.items()}
    probes.update({f"{k}_dev": f"@m.{v}[id]" for k, v in dev.items()})
    return nets, probes


def inv_deck():
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    force, runs = "", ""
    for tag in ("i", "q"):
        nets, probes = tia_nets(tag, netlist)
        force += INV_FORCE.format(tag=tag, **nets)
        runs += INV_RUN.format(tag=tag, **nets, **probes)
    body = force + INV_DECK.replace("{root}", str(ROOT)).replace("{tias}", runs)
    return deck("inv", body)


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
    p = {"A0": a0, "GO": g_o, "CO": c_o, "FG": f_g, "RF": r_f, "CF": c_f, "CBB": c_bb,
         "VCM": need(fig, f"{tag}_vcm_out_v")[0],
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


# ---------------------------------------------------------------- inverter devices
# Each inverter device as a forward EKV current (the reference's appendix A) times a drain
# law with a knee of its own sharpness: with F(u) = ln^2(1 + e^(u/2)), r = V_DS / V_K,
#   I = I_S F((V_GS - V_T0 - gam V_SB) / (n U_T)) (1 + lam V_DS) r / (1 + |r|^m)^(1/m).
# Separable in gate and drain: over the gate swing a blocker reaches, the drain law's shape
# changes little with the gate, and EKV's own reverse current could not follow the PMOS's
# soft knee (L = 0.5 um). The NMOS has its source on its bulk (gam = 0); the PMOS's bulk is
# VDD, so VDDT is its source and V_SB = VDD - VDDT.
# What compresses the gain is how g_m and the output conductance vary over the blocker's
# swing, so the fit takes both slopes with the current: a law fitted to the current alone
# let them vary too little, and the model's B1dB came out 1.0 to 1.5 dB high at the slow
# corners (design notes).
def softplus(z):
    return max(z, 0.0) + math.log1p(math.exp(-abs(z)))


def ekv_f(u):
    return softplus(u / 2) ** 2


def device_i(p, vgs, vds, vsb, u_t):
    i_s, v_t0, n, lam, v_k, m, gam = p
    r = vds / v_k
    return (i_s * ekv_f((vgs - v_t0 - gam * vsb) / (n * u_t)) * (1 + lam * vds)
            * r / (1 + abs(r) ** m) ** (1 / m))


GATE_WINDOW = 0.1      # V either side of the gate's operating point: what a blocker reaches
H_G, H_Y = 0.005, 0.01  # the device deck's grid steps, V


def fit_device(grid, bias, u_t, body, what):
    """I_S, V_T0, n, lam, V_K, m (and gam where body) of one device from its grid
    {(g, y, t): I} (gate, output, rail), bias(g, y, t) = (V_GS, V_DS, V_SB):
    Levenberg-Marquardt on the current's error relative to the current plus 0.1 mA and on
    the errors of its two slopes (differences over the grid's steps) relative to the slope
    plus 0.05 mS (output) or 2 mS (gate), within GATE_WINDOW of the gate's operating
    point g0 and 0.1 V of either rail; from two starting thresholds."""
    g0 = grid["g0"]
    pts, slopes = [], []
    for (g, y, t), i in grid["i"].items():
        if abs(g - g0) > GATE_WINDOW + 1e-9 or not 0 < y < t:
            continue
        pts.append((bias(g, y, t), i))
        if 0.1 < y < t - 0.1:
            for (ku, kd, h, ref) in (((g, round(y + H_Y, 4), t), (g, round(y - H_Y, 4), t), 2 * H_Y, 0.05e-3),
                                     ((round(g + H_G, 4), y, t), (round(g - H_G, 4), y, t), 2 * H_G, 2e-3)):
                if ku in grid["i"] and kd in grid["i"]:
                    slopes.append((bias(*ku), bias(*kd), h, (grid["i"][ku] - grid["i"][kd]) / h, ref))
    npar = 7 if body else 6
    def unpack(q):
        return (math.exp(q[0]),) + tuple(q[1:6]) + ((q[6],) if body else (0.0,))
    def resid(q):
        p = unpack(q)
        r = [(device_i(p, *v, u_t) - i) / (abs(i) + 0.1e-3) for v, i in pts]
        r += [((device_i(p, *vu, u_t) - device_i(p, *vd, u_t)) / h - d) / (abs(d) + ref)
              for vu, vd, h, d, ref in slopes]
        return r
    best = None
    for v_t0 in (0.2, 0.4):
        q = [math.log(1e-4), v_t0, 1.3, 0.3, 0.1, 2.0, 0.1][:npar]
        r = resid(q)
        cost = sum(e * e for e in r)
        mu = 1e-2
        for _ in range(200):
            jac = []
            for k in range(npar):
                dq = list(q)
                h = 1e-6 * max(1.0, abs(q[k]))
                dq[k] += h
                jac.append([(a - b) / h for a, b in zip(resid(dq), r)])
            jtj = [[sum(a * b for a, b in zip(jac[i], jac[j])) for j in range(npar)]
                   for i in range(npar)]
            jtr = [sum(a * b for a, b in zip(jac[i], r)) for i in range(npar)]
            moved = done = False
            while mu < 1e12:
                m = [[jtj[i][j] + (mu * jtj[i][i] if i == j else 0.0) for j in range(npar)]
                     for i in range(npar)]
                trial = [a + b for a, b in zip(q, solve(m, [-x for x in jtr]))]
                if not 0.5 < trial[2] < 4.0 or trial[4] <= 0.005 or not 0.3 < trial[5] < 20:
                    mu *= 10
                    continue
                rt = resid(trial)
                ct = sum(e * e for e in rt)
                if ct < cost:
                    done = cost - ct < 1e-9 * cost
                    q, r, cost, mu = trial, rt, ct, max(mu / 10, 1e-9)
                    moved = True
                    break
                mu *= 10
            if not moved or done:
                break
        if best is None or cost < best[0]:
            best = (cost, q)
    cost, q = best
    p = unpack(q)
    rms = math.sqrt(sum((device_i(p, *v, u_t) - i) ** 2 / (abs(i) + 0.1e-3) ** 2
                        for v, i in pts) / len(pts))
    if rms > 0.06:
        fail(f"{what}: the device law leaves {100 * rms:.1f} % rms error in the current")
    return p, rms


def solve(a, b):
    """Gaussian elimination with partial pivoting."""
    n = len(b)
    m = [row[:] + [b[i]] for i, row in enumerate(a)]
    for c in range(n):
        k = max(range(c, n), key=lambda r: abs(m[r][c]))
        m[c], m[k] = m[k], m[c]
        if m[c][c] == 0:
            fail("singular matrix in the EKV fit")
        for r in range(c + 1, n):
            f = m[r][c] / m[c][c]
            for j in range(c, n + 1):
                m[r][j] -= f * m[c][j]
    x = [0.0] * n
    for c in range(n - 1, -1, -1):
        x[c] = (m[c][n] - sum(m[c][j] * x[j] for j in range(c + 1, n))) / m[c][c]
    return x


def read_columns(path, cols):
    """Columns of an ngspice wrdata file (every vector written as a scale, value pair)."""
    if not path.exists():
        fail(f"{path} missing (its sweep did not run)")
    rows = []
    for line in path.read_text().splitlines():
        if line.strip():
            v = list(map(float, line.split()))
            rows.append([v[2 * c + 1] for c in range(cols)])
    if len(rows) < 10:
        fail(f"{path}: too few points")
    return rows


def inv_params(fig, tag, p, temp_k, vdd):
    """The inverter devices (EKV), the rail and the CMFB of one TIA, from the inverter
    deck, with the inverter's gate gain and residual output conductance set so that its
    small-signal g_m and G_O at the operating point are the two-port's (p)."""
    u_t = K_B * temp_k / 1.602176634e-19
    vt0, g0, y0, x0, ip0, in0 = need(fig, *(f"{tag}_inv_{k}" for k in
                                           ("vt0", "g0", "y0", "x0", "ip0", "in0")))
    ct = need(fig, f"{tag}_rail_ct")[0]
    grid_n = {"g0": g0, "i": {}}
    grid_p = {"g0": g0, "i": {}}
    for k in (1, 2, 3):
        for g, y, t, ip, i_n in read_columns(folder() / f"model_dev_{tag}_{k}.txt", 5):
            key = (round(g, 4), round(y, 4), round(t, 5))
            grid_n["i"][key] = i_n
            grid_p["i"][key] = ip
    n_par, n_rms = fit_device(grid_n, lambda g, y, t: (g, y, 0.0), u_t, False,
                              f"{tag} TIA inverter NMOS")
    p_par, p_rms = fit_device(grid_p, lambda g, y, t: (t - g, t - y, vdd - t), u_t, True,
                              f"{tag} TIA inverter PMOS")
    # small signal at the operating point, by differences: the current into the output
    h = 1e-4
    def i_out(g, y, t):
        return (device_i(p_par, t - g, t - y, vdd - t, u_t)
                - device_i(n_par, g, y, 0.0, u_t))
    gm = -(i_out(g0 + h, y0, vt0) - i_out(g0 - h, y0, vt0)) / (2 * h)
    gds = -(i_out(g0, y0 + h, vt0) - i_out(g0, y0 - h, vt0)) / (2 * h)
    a_f = p["A0"] * p["GO"] / gm
    g_res = p["GO"] - gds
    # rail source: its current and output conductance over VDDT
    rail = [[need(fig, f"{tag}_rail_{q}_{k}")[0] for q in ("t", "is", "xc", "vc")]
            for k in range(1, 8)]
    def slope(rows, xc, yc, x0_):
        near = sorted(rows, key=lambda r: abs(r[xc] - x0_))[:5]
        n = len(near)
        mx = sum(r[xc] for r in near) / n
        my = sum(r[yc] for r in near) / n
        sxx = sum((r[xc] - mx) ** 2 for r in near)
        return sum((r[xc] - mx) * (r[yc] - my) for r in near) / sxx
    g_s = -slope(rail, 0, 1, vt0)
    # CMFB: the current it puts into each input leaves through R_F, so it is the inputs'
    # shift over R_F; against the outputs' common mode (VDDT held) and against VDDT
    cm = read_columns(folder() / f"model_cmfb_{tag}.txt", 3)
    cm_i = [(r[0], ((r[1] + r[2]) / 2 - r[0]) / p["RF"]) for r in cm]
    g_cm = slope([list(r) for r in cm_i], 0, 1, y0)
    i_cm0 = min(cm_i, key=lambda r: abs(r[0] - y0))[1]
    # I_CM: the tanh's asymptote through the sweep's two ends (0.15 V either side)
    ends = [(abs(y - y0), abs(i - i_cm0)) for y, i in (cm_i[0], cm_i[-1])]
    i_end = sum(i for _, i in ends) / 2
    d_end = sum(d for d, _ in ends) / 2
    if not 0 < i_end < g_cm * d_end:
        fail(f"{tag} TIA: the CMFB's current does not bend over the sweep")
    lo, hi = i_end, 1e3 * i_end
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if mid * math.tanh(g_cm * d_end / mid) < i_end:
            lo = mid
        else:
            hi = mid
    i_cmmax = math.sqrt(lo * hi)
    rail_cm = [(r[0], (r[2] - y0) / p["RF"]) for r in rail]
    g_cmt = -slope([list(r) for r in rail_cm], 0, 1, vt0)
    k_t = slope(rail, 0, 3, vt0)
    if not (g_s > 0 and ct > 0 and g_cm > 0 and i_cmmax > 0):
        fail(f"{tag} TIA: rail or CMFB parameter non-positive (G_S {g_s:g}, C_T {ct:g}, "
             f"G_CM {g_cm:g}, I_CM {i_cmmax:g})")
    return {"VT0": vt0, "VG0": g0, "VY0": y0, "AF": a_f, "GRES": g_res,
            "ISN": n_par[0], "VTN": n_par[1], "NN": n_par[2], "LN": n_par[3], "VKN": n_par[4],
            "MN": n_par[5],
            "ISP": p_par[0], "VTP": p_par[1], "NP": p_par[2], "LP": p_par[3], "VKP": p_par[4],
            "MP": p_par[5], "GBP": p_par[6],
            "GS": g_s, "CT": ct, "GCM": g_cm, "GCMT": g_cmt, "ICM": i_cmmax,
            "check": {"ip0_ma": ip0 * 1e3, "in0_ma": in0 * 1e3,
                      "ip0_law_ma": device_i(p_par, vt0 - g0, vt0 - y0, vdd - vt0, u_t) * 1e3,
                      "in0_law_ma": device_i(n_par, g0, y0, 0.0, u_t) * 1e3,
                      "rms_n": n_rms, "rms_p": p_rms, "gm_law": gm, "gds_law": gds,
                      "k_t": k_t, "x0": x0, "i_cm0": i_cm0}}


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


TIA_KEYS = ("A0", "GO", "CO", "FG", "RF", "CF", "CBB", "VCM", "VT0", "VG0", "AF", "GRES",
            "ISN", "VTN", "NN", "LN", "VKN", "MN", "ISP", "VTP", "NP", "LP", "VKP", "MP", "GBP",
            "GS", "CT", "GCM", "GCMT", "ICM")


def run_model(tests):
    """The model's tests (scripts/model_run.py) on this run's parameters; its figures."""
    proc = subprocess.run([sys.executable, str(ROOT / "scripts/model_run.py"),
                           "--params", str(folder() / "model_params.txt"),
                           "--out", str(folder() / "model"), "--tests", ",".join(tests)],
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
    return model


def main():
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--params-only", action="store_true",
                    help="measure and print the parameters; no transistor gain, no model")
    ap.add_argument("--b1db", action="store_true",
                    help="the parameters B1dB needs (no wake run), then the model's blocker "
                         "sweep alone: b1db_dbm (row model_b1db)")
    args = ap.parse_args()
    temp_c = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(temp_c):
        fail("SIGNOFF_TEMP is not set (run through signoff)")
    temp_k = temp_c + 273.15

    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        fail("SIGNOFF_VDD is not set (run through signoff)")

    tia = ngspice(tia_deck())
    r_sw, icore = need(tia, "rsw_ohm", "icore")
    p_i = tia_params(tia, "i", temp_k)
    p_q = tia_params(tia, "q", temp_k)
    vi, vq = need(tia, "i_vcm_in_v", "q_vcm_in_v")
    mix = mixer_params(ngspice(mixer_deck(vi, vq)), r_sw)
    inv = ngspice(inv_deck())
    for tag, p in (("i", p_i), ("q", p_q)):
        ngspice(dev_deck(tag, need(inv, f"{tag}_inv_vt0")[0], need(inv, f"{tag}_inv_g0")[0], vdd))
        p.update(inv_params(inv, tag, p, temp_k, vdd))
    if args.b1db:
        t_wake = 0.0          # the blocker's sweep does not depend on it; not measured here
    else:
        wake = ngspice(deck("wake", WAKE_DECK.replace("{root}", str(ROOT))))
        t_wake = need(wake, "t_wake_us")[0] * 1e-6

    params = {"RS": R_S, "RSW": r_sw, "DUTY": mix["DUTY"], "KV": mix["KV"],
              "TEMP_K": temp_k, "ICORE": icore, "T_WAKE": t_wake, "VDD": vdd,
              "F_LO": 433e6, "TRIM": need(tia, "trim")[0]}
    for tag, p in (("I", p_i), ("Q", p_q)):
        for key in TIA_KEYS:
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
        print(f"p_{tag}_a_inplace = {p['A_INPLACE']:.6g}")
        for key, value in p["check"].items():
            print(f"c_{tag}_{key} = {value:.6g}")
    if args.params_only:
        return
    if args.b1db:
        model = run_model(["blocker"])
        print(f"gain_drop_6dbm_db = {need(model, 'gain_drop_6dbm_db')[0]:.4f}")
        print(f"b1db_dbm = {need(model, 'b1db_dbm')[0]:.3f}")
        return

    cg_tr = need(ngspice(deck("gain", GAIN_DECK.replace("{root}", str(ROOT)))),
                 "conv_gain_db")[0]
    model = run_model(["gain", "nf"])
    cg_model, nf, nf_blk = need(model, "conv_gain_db", "nf_db", "nf_blocker_db")
    print(f"cg_transistor_db = {cg_tr:.4f}")
    print(f"cg_model_db = {cg_model:.4f}")
    print(f"nf_db = {nf:.3f}")
    print(f"nf_blocker_db = {nf_blk:.3f}")
    print(f"gain_error_db = {abs(cg_model - cg_tr):.4f}")


if __name__ == "__main__":
    main()
