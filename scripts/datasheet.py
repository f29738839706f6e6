#!/usr/bin/env python3
"""Datasheet of pudrx: doc/datasheet.md and its plots doc/datasheet/*.png, from the last runs.

    python3 scripts/datasheet.py
        writes the page and its plots from the sign-off run in spec/ and the curve runs
        below; fails (exit 1, naming it) when any input is missing: a run folder, a
        figure in a run's log, a column of a model file, or the record of a run.
    python3 scripts/datasheet.py record [--dir DIR] [--ran-at-commit TEXT] -- COMMAND ...
        runs COMMAND (one curve run, e.g. signoff sim ... --out DIR) and then writes
        DIR/datasheet_run.txt: the command, the commit of the work tree at its start and
        its wall time. DIR defaults to the command's --out. With --ran-at-commit the
        command is not run: the record of a run already made is written, with that commit.

The page follows the field's datasheet order: header, block diagram, pins, operating
conditions, electrical characteristics, curves, layout, application notes, pending items.
Every number on it comes from a run's output (spec/values.csv, a run.log, a file that a run
wrote), and every plot names its run: the command and the commit.
"""
import argparse
import csv
import io
import os
import re
import statistics
import subprocess
import sys
import textwrap
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT_MD = ROOT / "doc" / "datasheet.md"
OUT_PNG = ROOT / "doc" / "datasheet"
RECORD = "datasheet_run.txt"
PNG_MAX = 200 * 1024

# The sign-off run that spec/ holds (make spec copies it). Update with spec/.
SPEC_RUN = ("`.ci/run` (which runs `make test`) on a clean clone of commit 4e37c34 "
            "(three SIGNOFF PASS, 320 core-minutes on a shared machine)")
SPEC_RUN_SHORT = "`.ci/run` on a clean clone of 4e37c34"

# S11's numerical scatter at tt once settled, from the design aid's runs (not a curve run).
S11_SCATTER = ("Once settled, S11 at tt moved by 0.02 dB at 470 MHz and by up to 0.30 dB at "
               "433 MHz between windows started from 0.8 to 2 us, the figure's numerical "
               "scatter (project overview: Simulation cost and settling; `signoff sim "
               "benches/s11settle.toml s11settle --corner tt --at f_lo=433e6,470e6 -j 2 "
               "--out build/signoff/settle_tt` at commit 2dae476).")

# The curve runs (the recipe of make curves) and their points.
LO_RUN = "build/signoff/ds_lo"                 # gain and s11 benches at tt
F_LO = (400e6, 417e6, 433e6, 450e6, 470e6)
NF_RUN = "build/signoff/ds_nf"                 # noise bench at tt, --at f_if
F_IF = (1e4, 2e4, 5e4, 1e5, 2e5, 5e5, 1e6, 2e6, 5e6, 1e7, 2e7)
TRIM_RUN = "build/signoff/ds_trim_{code}"      # trimcode bench at tt, PUDRX_TRIM_CODE
CODES = range(16)
WAKE_RUN = "build/signoff/ds_wake"             # wakewave bench at tt
B1DB_RUN = "build/signoff/b1dbsweep_{corner}"  # b1db bench at each corner (make b1db)
MODEL_DIR = "build/model/{corner}"             # the model runner's output (make model-check)
# the model's blocker lines and its filtering profile at all four corners
MODEL_WHAT = "the model's curves: make model-check, each scripts/model_run.py run through record"

I_NOM_MA = 208 * 18e-3      # TIA pair quiescent current, 208 units of I_ref = 18 uA
I_REP_UA = 180.0            # replica current, 10 units
T_RELEASE_US = 20.0         # the wake benches release PD at 20 us (benches/wake.inc)
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLOURS = {"tt": "C0", "ss_cold": "C2", "ss_hot": "C3", "ff_hot": "C1"}


def fail(msg):
    print(f"datasheet.py: {msg}", file=sys.stderr)
    sys.exit(1)


def need(path, what=""):
    path = ROOT / path
    if not path.exists():
        fail(f"missing input: {path.relative_to(ROOT)}" + (f" ({what})" if what else ""))
    return path


# ---------------------------------------------------------------- run records

def work_tree_commit():
    rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                         capture_output=True, text=True)
    if rev.returncode != 0:
        fail("git rev-parse failed: " + rev.stderr.strip())
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return rev.stdout.strip() + (" plus uncommitted changes" if dirty else "")


def record(argv):
    ap = argparse.ArgumentParser(prog="datasheet.py record")
    ap.add_argument("--dir", help="the run's folder (default: the command's --out)")
    ap.add_argument("--ran-at-commit", help="record a run already made, at this commit")
    ap.add_argument("command", nargs=argparse.REMAINDER)
    args = ap.parse_args(argv)
    cmd = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not cmd:
        fail("record: no command")
    folder = args.dir
    if folder is None:
        if "--out" not in cmd or cmd.index("--out") + 1 >= len(cmd):
            fail("record: the command has no --out; give --dir")
        folder = cmd[cmd.index("--out") + 1]
    env = [f"{k}={v}" for k, v in sorted(os.environ.items()) if k.startswith("PUDRX_")]
    text = " ".join(env + cmd)
    lines = [f"# written by scripts/datasheet.py record: the run behind a datasheet curve",
             f"command: {text}"]
    if args.ran_at_commit:
        lines += [f"commit: {args.ran_at_commit}",
                  "recorded: after the run, with --ran-at-commit"]
    else:
        # an earlier record must not outlive a run that fails and leaves the folder be
        (ROOT / folder / RECORD).unlink(missing_ok=True)
        commit = work_tree_commit()
        start = time.time()
        proc = subprocess.run(cmd, cwd=ROOT)
        if proc.returncode != 0:
            fail(f"record: the command exited {proc.returncode}; no record written")
        lines += [f"commit: {commit}",
                  "started: " + time.strftime("%Y-%m-%dT%H:%M:%SZ", time.gmtime(start)),
                  f"minutes: {(time.time() - start) / 60:.1f}"]
    path = ROOT / folder / RECORD
    if not path.parent.is_dir():
        fail(f"record: no run folder {folder}")
    path.write_text("\n".join(lines) + "\n")
    print(f"datasheet.py: wrote {path.relative_to(ROOT)}")


def run_record(folder):
    """The command and commit of the run in folder, from its record."""
    rec = {}
    for line in need(Path(folder) / RECORD).read_text().splitlines():
        if line.startswith("#") or ": " not in line:
            continue
        key, value = line.split(": ", 1)
        rec[key] = value
    for key in ("command", "commit"):
        if key not in rec:
            fail(f"{folder}/{RECORD} has no '{key}' line")
    return rec


def names_run(rec):
    return f"`{rec['command']}` at commit {rec['commit']}"


# ---------------------------------------------------------------- run outputs

def figures(log):
    """The 'name = number' lines of a run's log (the last value of each name)."""
    out = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", need(log).read_text(), re.M):
        try:
            out[name] = float(value)
        except ValueError:
            pass
    return out


def figure(log, name):
    fig = figures(log)
    if name not in fig:
        fail(f"{log}: no figure {name}")
    return fig[name]


def sweep_log(folder, bench, corner, param, value):
    """run.log of one point of a signoff sim --at sweep."""
    return Path(folder) / "spec" / bench / f"{corner}_{param}_{float(value)!r}" / "run.log"


def read_csv(path, columns, what=""):
    with need(path, what).open() as f:
        rows = list(csv.DictReader(f))
    if not rows:
        fail(f"{path}: no rows")
    for col in columns:
        if col not in rows[0]:
            fail(f"{path}: no column {col}")
    try:
        return [tuple(float(r[c]) for c in columns) for r in rows]
    except ValueError as e:
        fail(f"{path}: {e}")


def spec_rows():
    """The rows in the configuration's order: (name, its [[spec]] table)."""
    rows = []
    for cfg in ("signoff/pudrx.limits.toml", "signoff/pudrx.toml"):
        with need(cfg).open("rb") as f:
            rows += [(s["name"], s) for s in tomllib.load(f).get("spec", [])]
    return rows


def spec_values():
    """spec/values.csv as {row: [(where, value)]}."""
    out = {}
    with need("spec/values.csv").open() as f:
        for r in csv.DictReader(f):
            out.setdefault(r["row"], []).append((r["where"], float(r["value"]), r["netlist"]))
    return out


def pending():
    out = []
    for line in need("signoff/pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            out.append((key, reason.strip()))
    return out


# ---------------------------------------------------------------- plots

def plotting():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3,
                         "legend.fontsize": 7, "figure.dpi": 100})
    return plt


RENDERED = {}   # plot name -> PNG bytes; written with the page, once every input was read


def save(plt, fig, name, runs):
    """Footer naming the runs, then the PNG, kept in memory (checked under 200 KB)."""
    foot = "; ".join(f"{r['command']} (commit {r['commit']})" for r in runs)
    foot = "\n".join(textwrap.wrap("run: " + foot, 130))
    fig.text(0.01, 0.005, foot, fontsize=4.5, va="bottom", ha="left", color="0.35")
    fig.tight_layout(rect=(0, 0.035 * (foot.count("\n") + 1), 1, 1))
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=100, metadata={"Software": None})
    plt.close(fig)
    if len(buf.getvalue()) > PNG_MAX:
        fail(f"plot {name} is {len(buf.getvalue()) // 1024} KB, over 200 KB")
    RENDERED[name] = buf.getvalue()
    return f"datasheet/{name}.png"


def write_outputs(page):
    """The page and its plots; plots of earlier versions that the page no longer uses go."""
    OUT_PNG.mkdir(parents=True, exist_ok=True)
    for old in OUT_PNG.glob("*.png"):
        if old.stem not in RENDERED:
            old.unlink()
    for name, data in RENDERED.items():
        (OUT_PNG / f"{name}.png").write_bytes(data)
    OUT_MD.write_text(page)


def interp_cross(points, level):
    """Level at which the gain drop first reaches `level` dB, by linear interpolation
    between the two points that bracket it; None where no pair brackets it."""
    pts = sorted(points)
    for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
        if y0 < level <= y1:
            return x0 + (level - y0) * (x1 - x0) / (y1 - y0)
    return None


def curve_gain_s11(plt, values):
    rec = run_record(LO_RUN)
    gain = [(f, figure(sweep_log(LO_RUN, "gain", "tt", "f_lo", f), "conv_gain_db")) for f in F_LO]
    s11 = [(f, figure(sweep_log(LO_RUN, "s11", "tt", "f_lo", f), "s11_db")) for f in F_LO]
    zin = [(f, figure(sweep_log(LO_RUN, "s11", "tt", "f_lo", f), "zin_re_ohm"),
            figure(sweep_log(LO_RUN, "s11", "tt", "f_lo", f), "zin_im_ohm")) for f in F_LO]

    fig, ax = plt.subplots(figsize=(5, 3))
    ax.plot([f / 1e6 for f, _ in gain], [g for _, g in gain], "o-", color=COLOURS["tt"],
            label="tt, this curve's run")
    for where, v, _ in values.get("conv_gain", []):
        ax.plot([433], [v], "s", color=COLOURS.get(where, "k"), mfc="none",
                label=f"{where}, sign-off run")
    ax.axhline(24, color="k", ls="--", lw=0.8, label="limit, at least 24 dB")
    ax.set_xlabel("LO frequency (MHz)")
    ax.set_ylabel("conversion gain (dB)")
    ax.set_title("Conversion gain against LO frequency", fontsize=8)
    ax.legend(loc="center", ncol=2)
    png_g = save(plt, fig, "gain_vs_flo", [rec])

    fig, ax = plt.subplots(figsize=(5, 3))
    ax.plot([f / 1e6 for f, _ in s11], [s for _, s in s11], "o-", color=COLOURS["tt"],
            label="tt, this curve's run")
    for corner in CORNERS:
        pts = [(float(w.split("f_lo=")[1]), v) for w, v, _ in values.get("s11", [])
               if w.startswith(corner + " f_lo=")]
        if pts:
            ax.plot([f / 1e6 for f, _ in pts], [v for _, v in pts], "s--", lw=0.7,
                    color=COLOURS[corner], mfc="none", label=f"{corner}, sign-off run")
    ax.axhline(-10, color="k", ls="--", lw=0.8, label="stretch limit, at most -10 dB")
    ax.set_xlabel("frequency: LO and RF tone (MHz)")
    ax.set_ylabel("S11 (dB)")
    ax.set_title("Input match S11 at f_LO", fontsize=8)
    ax.legend(loc="upper right", ncol=2)
    png_s = save(plt, fig, "s11_vs_f", [rec])
    return rec, gain, s11, zin, png_g, png_s


def curve_nf(plt):
    rec = run_record(NF_RUN)
    pts, row = [], []
    for f in F_IF:
        log = sweep_log(NF_RUN, "noise", "tt", "f_if", f)
        pts.append((f, figure(log, "nf_if_db")))
        row.append(figure(log, "nf_dsb_db"))
    fig, ax = plt.subplots(figsize=(5, 3))
    ax.semilogx([f for f, _ in pts], [n for _, n in pts], "o-", color=COLOURS["tt"],
                label="tt, NF estimate at the IF")
    ax.plot([1e6], [row[0]], "D", color="k", mfc="none", label="nf_dsb_db at 1 MHz (the row)")
    ax.axhline(10, color="k", ls="--", lw=0.8, label="limit at 1 MHz, at most 10 dB")
    ax.set_xlabel("baseband frequency (Hz)")
    ax.set_ylabel("DSB NF estimate (dB)")
    ax.set_title("Noise figure estimate against IF (tt)", fontsize=8)
    ax.legend(loc="upper right")
    return rec, pts, row, save(plt, fig, "nf_vs_if", [rec])


def curve_trim(plt):
    recs, pts = [], []
    for code in CODES:
        folder = TRIM_RUN.format(code=code)
        recs.append(run_record(folder))
        log = Path(folder) / "spec" / "trimcode" / "tt" / "command.log"
        fig_ = figures(log)
        row = [code]
        for key in ("iq_i_ma_162", "iq_i_ma_180", "iq_i_ma_198",
                    "iq_q_ma_162", "iq_q_ma_180", "iq_q_ma_198"):
            if key not in fig_:
                fail(f"{log}: no figure {key}")
            row.append(fig_[key])
        pts.append(row)
        if code == 8:
            if "i_vdda_ma_180" not in fig_:
                fail(f"{log}: no figure i_vdda_ma_180")
            vdda_8 = fig_["i_vdda_ma_180"]
    fig, ax = plt.subplots(figsize=(5, 3))
    codes = [p[0] for p in pts]
    for i, (side, vdd) in enumerate([("I", "1.62"), ("I", "1.8"), ("I", "1.98"),
                                     ("Q", "1.62"), ("Q", "1.8"), ("Q", "1.98")]):
        ax.plot(codes, [p[i + 1] for p in pts], "o-" if side == "I" else "x--", ms=3,
                lw=0.9, color=f"C{i % 3}", label=f"{side} TIA, {vdd} V")
    ax.axhline(I_NOM_MA, color="k", lw=0.8, label="I_nom 3.744 mA")
    ax.axhspan(0.9 * I_NOM_MA, 1.1 * I_NOM_MA, color="0.85", alpha=0.5, label="+-10 %")
    ax.set_xlabel("trim code")
    ax.set_ylabel("TIA quiescent current (mA)")
    ax.set_title("TIA current against trim code (tt, 27 C)", fontsize=8)
    ax.set_xticks(list(CODES))
    ax.legend(loc="upper left", ncol=2)
    # one footer line for the sixteen runs: their command with N, and their commits
    foot = {"command": "PUDRX_TRIM_CODE=N signoff sim signoff/pudrx.toml trimcode --corner tt "
                       "--out build/signoff/ds_trim_N, N = 0..15",
            "commit": " / ".join(sorted({r["commit"] for r in recs}))}
    return recs, pts, save(plt, fig, "trim_current", [foot]), vdda_8


def curve_wake(plt):
    rec = run_record(WAKE_RUN)
    folder = Path(WAKE_RUN) / "spec" / "wakewave" / "tt"
    fig_ = figures(folder / "run.log")
    for key in ("t_wake_us", "trim_code", "irep_final_ua", "vcm_i_final_v", "vcm_q_final_v"):
        if key not in fig_:
            fail(f"{folder / 'run.log'}: no figure {key}")
    rows = []
    for line in need(folder / "wake_wave.dat").read_text().split("\n"):
        cols = line.split()
        if cols:
            if len(cols) != 6:
                fail(f"{folder / 'wake_wave.dat'}: a line of {len(cols)} columns, not 6")
            rows.append([float(c) for c in cols])
    t = [(r[0] * 1e6 - T_RELEASE_US) for r in rows]
    keep = [i for i, x in enumerate(t) if -1.0 <= x <= 3.0]
    if len(keep) < 10:
        fail(f"{folder / 'wake_wave.dat'}: too few points around the release")
    tk = [t[i] for i in keep]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5, 3.8), sharex=True)
    irf = fig_["irep_final_ua"]
    a1.plot(tk, [rows[i][1] * 1e6 for i in keep], color="C0", label="replica current")
    a1.axhspan(0.98 * irf, 1.02 * irf, color="0.85", label="+-2 % of final")
    a1.set_ylabel("I(VDDA_R) (uA)")
    a1.legend(loc="lower right")
    a2.plot(tk, [rows[i][3] for i in keep], color="C0", label="I output CM")
    a2.plot(tk, [rows[i][5] for i in keep], color="C1", ls="--", label="Q output CM")
    for v in (fig_["vcm_i_final_v"], fig_["vcm_q_final_v"]):
        a2.axhspan(v - 0.01, v + 0.01, color="0.85")
    a2.set_ylabel("output CM (V)")
    a2.set_xlabel("time from PD release (us)")
    a2.legend(loc="lower right")
    for a in (a1, a2):
        a.axvline(0, color="k", lw=0.8)
        a.axvline(fig_["t_wake_us"], color="k", ls=":", lw=0.8)
    a1.set_title(f"Wake-up after power-down (tt): t_wake = {fig_['t_wake_us']:.2f} us",
                 fontsize=8)
    return rec, fig_, save(plt, fig, "wake", [rec])


def b1db_points(corner):
    """(level, drop) points and B1dB of the b1db bench's run at a corner (make b1db)."""
    folder = Path(B1DB_RUN.format(corner=corner))
    logs = sorted((ROOT / folder).glob("spec/b1db/*/run.log"))
    if len(logs) != 1:
        fail(f"{folder}: {len(logs)} b1db run logs where one was expected (make b1db)")
    fig = figures(logs[0].relative_to(ROOT))
    pts = []
    for k in range(1, 20):
        if f"blk_dbm_{k}" not in fig:
            break
        if f"gain_drop_db_{k}" not in fig:
            fail(f"{logs[0]}: level {k} has no gain_drop_db_{k}")
        pts.append((fig[f"blk_dbm_{k}"], fig[f"gain_drop_db_{k}"]))
    if len(pts) < 2:
        fail(f"{logs[0]}: fewer than two blocker levels")
    return folder, pts


def curve_blocker(plt, values):
    recs, trans, model, b1db = [], {}, {}, {}
    six = {w: v for w, v, _ in values.get("blocker_gain_drop", [])}
    for corner in CORNERS:
        folder, pts = b1db_points(corner)
        recs.append(run_record(folder))
        if corner not in six:
            fail(f"spec/values.csv: no blocker_gain_drop at {corner}")
        pts.append((-6.0, six[corner]))
        trans[corner] = sorted(pts)
        mdir = MODEL_DIR.format(corner=corner)
        model[corner] = sorted(read_csv(Path(mdir) / "blocker_sweep.csv",
                                        ("blk_dbm", "gain_drop_db"), MODEL_WHAT))
        recs.append(run_record(mdir))
        b1db[corner] = (interp_cross(trans[corner], 1.0), interp_cross(model[corner], 1.0))
    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    for k, corner in enumerate(CORNERS):
        c = COLOURS[corner]
        ax.plot([p[0] for p in model[corner]], [p[1] for p in model[corner]], "-", lw=0.9,
                color=c, label=f"{corner}, model")
        ax.plot([p[0] for p in trans[corner]], [p[1] for p in trans[corner]], "o", color=c,
                label=f"{corner}, transistors")
        bt = b1db[corner][0]
        if bt is not None:
            ax.plot([bt], [1.0], "v", ms=8, color=c, mfc="none")
            ax.annotate(f"B1dB {bt:.1f} dBm", (bt, 1.0), textcoords="offset points",
                        xytext=(4, -12 - 9 * k), fontsize=6, color=c)
    # the transistors' range, with room: the model's sweep may run wider
    xs = [p[0] for pts in trans.values() for p in pts]
    ys = [p[1] for pts in trans.values() for p in pts]
    ax.set_xlim(min(xs) - 2, max(xs) + 2)
    ax.set_ylim(0, max(1.5, 1.3 * max(ys)))
    ax.axhline(1, color="k", ls="--", lw=0.8, label="1 dB")
    ax.axvline(-6, color="0.5", ls=":", lw=0.8, label="-6 dBm (the limit's level)")
    ax.set_xlabel("blocker level at 21.65 MHz offset (dBm available)")
    ax.set_ylabel("gain drop (dB)")
    ax.set_title("Gain drop against blocker level", fontsize=8)
    ax.legend(loc="upper left", ncol=2, fontsize=6, framealpha=0.9)
    return recs, trans, model, b1db, save(plt, fig, "blocker_b1db", recs)


def curve_profile(plt):
    recs, prof = [], {}
    for corner in CORNERS:
        mdir = MODEL_DIR.format(corner=corner)
        prof[corner] = sorted(read_csv(Path(mdir) / "profile.csv", ("f_offset_hz", "gain_db"),
                                       MODEL_WHAT))
        recs.append(run_record(mdir))
    fig, ax = plt.subplots(figsize=(5, 3))
    for corner, pts in prof.items():
        pos = [p for p in pts if p[0] > 0]
        if not pos:
            fail(f"{MODEL_DIR.format(corner=corner)}/profile.csv: no positive offsets")
        ax.semilogx([p[0] for p in pos], [p[1] for p in pos], "-", color=COLOURS[corner],
                    label=f"{corner}, model")
    ax.axvline(21.65e6, color="0.5", ls=":", lw=0.8, label="21.65 MHz (blocker offset)")
    ax.set_xlabel("offset from f_LO (Hz)")
    ax.set_ylabel("conversion gain (dB)")
    ax.set_title("Filtering profile (model)", fontsize=8)
    ax.legend(loc="lower left")
    return recs, prof, save(plt, fig, "profile", recs)


# ---------------------------------------------------------------- the page

PINS = [
    ("RF", "signal", "in",
     "VSS to VDDA; DC at the input CM, which the part sets (0.52 to 0.85 V over the four corners)",
     "50 ohm RF input, DC-coupled to the four mixer switches; AC-couple the antenna with "
     "100 pF; held near the input CM by the keeper in power-down"),
    ("LOI_P, LOI_N, LOQ_P, LOQ_N", "digital (clock)", "in", "VSS to VDDLO",
     "quadrature clocks at f_LO, 50 % duty, phases 0, 180, 90 and 270 deg"),
    ("BBI_P, BBI_N", "signal", "out",
     "CM at VDDT/2 (0.51 to 0.74 V over the four corners); at least 278 mV of swing "
     "room up and down over the crossed corners",
     "I baseband, differential (TIA outputs); 1 pF load each"),
    ("BBQ_P, BBQ_N", "signal", "out", "as BBI_P, BBI_N",
     "Q baseband, differential (TIA outputs); 1 pF load each"),
    ("PD", "digital", "in", "VSS to VDDA, CMOS",
     "1 = power-down: LO buffers gated off (every switch open), TIAs and bias off, keeper on"),
    ("TRIM[3:0]", "digital, static", "in", "VSS to VDDA, CMOS",
     "TIA current trim, TRIM0 the LSB: I_ref = I_core x (0.70 + 0.04 x code), code 0 to 15 "
     "(-30 % to +30 % in 4 % steps)"),
    ("VDDA", "power", "-", "1.62 to 1.98 V", "TIAs, bias and trim DAC"),
    ("VDDLO", "power", "-", "1.62 to 1.98 V", "LO buffers; at VDDA's level in every bench"),
    ("VSS", "ground", "-", "0 V", "the one ground (it taps the substrate)"),
]

CONDITIONS = [
    ("VDDA, VDDLO", "1.62", "1.8", "1.98", "V", "both at the corner's supply"),
    ("Temperature", "-40", "27", "85", "C", "corners tt 1.8 V 27 C; ss_cold 1.62 V -40 C; "
     "ss_hot 1.62 V 85 C; ff_hot 1.98 V 85 C (slow corners with high R and C, fast with low)"),
    ("LO frequency", "400", "433", "470", "MHz", "the specification's rows at 433 MHz; S11 "
     "at 400, 433 and 470 MHz"),
    ("LO drive", "", "", "", "", "quadrature clocks 0 / VDDLO, 50 % duty, 60 ps 10-90 % edges"),
    ("RF source", "", "50", "", "ohm", "through a 100 pF AC coupling, with 0.5 pF of pad and "
     "ESD from the RF pin to VSS"),
    ("RF tone (gain)", "", "-40", "", "dBm", "available, at f_LO, phased to the I window"),
    ("Blocker", "", "-6", "", "dBm", "available, at f_LO + 21.65 MHz (gain drop rows)"),
    ("Output load", "", "1", "", "pF", "each baseband output to VSS"),
    ("Trim code", "0", "", "15", "", "chosen at 27 C and 1.8 V from the replica current "
     "for each process corner and mismatch sample, then held (application notes)"),
]

# What each row's bench holds, beside the corners and samples (the benches' own headers).
ROW_CONDITIONS = {
    "conv_gain": "-40 dBm tone at f_LO = 433 MHz; outputs averaged over 20 LO cycles after 0.5 us (0 deg) and after 0.05 us from the mirrored state (180 deg)",
    "nf_dsb": ".noise at 1 MHz with R_th = 4 (R_s + R_sw) at each I input, plus 0.91 dB (estimate)",
    "blocker_gain_drop": "-6 dBm blocker at f_LO + 21.65 MHz; 100 LO cycles after 0.25 us",
    "tia_iq_trimmed": "trim at 27 C, 1.8 V; LO static; I and Q TIA, worst of the two",
    "wake_time": "LO static, no RF; PD high for 20 us, then released; RF held by the keeper",
    "active_power": "LO running at 433 MHz, no RF",
    "pd_current": "PD high, LO static; mean supply current from 10 to 12 us",
    "tia_phase_margin": "I TIA loop opened at its feedback pins (Tian probe); R_th at each input",
    "bias_startup": "supplies ramp from 0 to VDD in 1 us, PD low",
    "model_gain": "the model's conversion gain against the gain bench's",
    "s11": "LO at 400, 433, 470 MHz; Z_in at the RF pin from the 0 / 180 deg tone runs over 20 LO cycles (0 deg after 1.2 us of settling, 180 deg after 0.05 us from the mirrored state)",
    "nf_blocker": "0 dBm blocker at 21.65 MHz offset, from the model",
    "bias_state_startup": "as bias_startup; replica current against 180 uA",
    "bias_state_wake": "as wake_time; replica current 20 us after release against 180 uA",
    "bias_startup_mismatch": "as bias_startup",
    "bias_state_startup_mismatch": "as bias_state_startup",
    "wake_mismatch": "as wake_time",
    "bias_state_wake_mismatch": "as bias_state_wake",
    "wake_rf0": "as wake_time, RF precharged to 0 V during power-down",
    "wake_rfvdd": "as wake_time, RF precharged to VDD during power-down",
    "blocker_gain_drop_mismatch": "as blocker_gain_drop",
    "lo_gap": "LO at 433 MHz; gap at the switches' conduction levels, at the corner's V_CM",
    "lo_gap_mismatch": "as lo_gap",
    "model_b1db": "the model's blocker sweep at 21.65 MHz offset, its parameters from block runs at the corner",
    "s11_settled": "as s11; change of the I output difference over the 0.4 us before the 0 deg window",
}


def fmt(x):
    return f"{x:.4g}"


def table(head, rows):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(str(c) for c in r) + " |" for r in rows]
    return "\n".join(out)


def where_text(spec):
    corners = spec.get("corners", list(CORNERS))
    text = ", ".join(corners)
    if "samples" in spec:
        text += f"; {spec['samples']} fixed-seed mismatch samples at " + (
            "each" if len(corners) > 1 else corners[0])
    return text


def hz(f):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if f >= scale:
            return f"{f / scale:g} {unit}"
    return f"{f:g} Hz"


def electrical(values, pend):
    pend_keys = {k for k, _ in pend}
    rows = []
    for name, spec in spec_rows():
        if name not in ROW_CONDITIONS:
            fail(f"no condition text for row {name} (ROW_CONDITIONS)")
        unit = spec.get("unit", "")
        limit = (f"at least {spec['min']:g}" if "min" in spec else f"at most {spec['max']:g}")
        cond = f"{ROW_CONDITIONS[name]}; {where_text(spec)}"
        vals = values.get(name, [])
        if not vals:
            status = "not measured"
            if f"pudrx:spec:{name}" in pend_keys or ("model" in pend_keys
                                                      and spec["figure"].startswith("model.")):
                status += ", pending"
            rows.append((spec.get("about", name), cond, "-", "-", "-", unit, limit,
                         "-", status + (" (stretch)" if spec.get("stretch") else "")))
            continue
        nums = [v for _, v, _ in vals]
        tt = [v for w, v, _ in vals if w == "tt" or w.startswith("tt ")]
        if name in ("s11", "s11_settled"):
            tt = [v for w, v, _ in vals if w == "tt f_lo=433000000.0"]
        typ = fmt(statistics.median(tt)) if tt else "-"
        if len(tt) > 1:
            typ += " (median of tt's samples)"
        worst = max(vals, key=lambda x: x[1]) if "max" in spec else min(vals, key=lambda x: x[1])
        ok = all((v <= spec["max"]) if "max" in spec else (v >= spec["min"]) for v in nums)
        nets = sorted({n for _, _, n in vals})
        net = "core extracted, rest schematic" if nets == ["schematic"] else ", ".join(nets)
        status = ("met" if ok else "not met") + (" (stretch)" if spec.get("stretch") else "")
        status += f"; worst at {worst[0]}"
        rows.append((spec.get("about", name), cond, fmt(min(nums)), typ, fmt(max(nums)), unit,
                     limit, net, status))
    return table(("Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit",
                  "Netlist", "Status"), rows)


def block_diagram():
    m = re.search(r"```\n(.*?)```", need("README.md").read_text(), re.S)
    if not m:
        fail("README.md: no block diagram (no fenced block)")
    return "```\n" + m.group(1) + "```"


def joined(pairs, unit, xunit, xscale=1.0):
    """'31.2 dB at 400 MHz, ...' from (x, value) pairs; xunit None: x in Hz, scaled."""
    return ", ".join(f"{fmt(v)} {unit} at " + (hz(x) if xunit is None else f"{x / xscale:g} {xunit}")
                     for x, v in pairs)


def b1db_table(b1db):
    rows = ["| Corner | B1dB, transistors | B1dB, model | Model - transistors |",
            "|---|---|---|---|"]
    for c in CORNERS:
        bt, bm = b1db[c]
        if bt is None or bm is None:
            fail(f"B1dB at {c} not bracketed by the sweep (transistors {bt}, model {bm})")
        rows.append(f"| {c} | {bt:.2f} dBm | {bm:.2f} dBm | {bm - bt:+.2f} dB |")
    return "\n".join(rows)


def blocker_text(trans, b1db):
    lines = []
    for c in CORNERS:
        bt, bm = b1db[c]
        top = max(x for x, _ in trans[c])
        lines.append(f"{c}: B1dB {bt:.1f} dBm from the transistor points (linear between the "
                     "two that bracket 1 dB)" if bt is not None else
                     f"{c}: the transistor points stay under 1 dB up to {top:g} dBm, so B1dB "
                     "lies above that")
        lines.append(f"{c}, model: B1dB {bm:.1f} dBm" if bm is not None else
                     f"{c}, model: under 1 dB over its sweep")
        lines.append(f"{c} transistor points: " + joined(trans[c], "dB", "dBm"))
    return ". ".join(lines) + "."


def by_corner(values, name):
    got = {w: v for w, v, _ in values.get(name, [])}
    if set(got) != set(CORNERS):
        fail(f"spec/values.csv: {name} not at the four corners")
    return " / ".join(fmt(got[c]) for c in CORNERS)


def worst(values, name):
    """(where, value) of a row's largest figure."""
    if not values.get(name):
        fail(f"spec/values.csv: no row {name}")
    w, v, _ = max(values[name], key=lambda x: x[1])
    return w, v


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "record":
        record(sys.argv[2:])
        return
    if len(sys.argv) > 1:
        fail(f"unknown argument {sys.argv[1]} (none, or record)")
    os.chdir(ROOT)
    values = spec_values()
    pend = pending()
    diagram = block_diagram()
    need("doc/pudrx_core.png")
    layout_rev = subprocess.run(["git", "log", "-1", "--format=%h", "--", "doc/pudrx_core.png"],
                                capture_output=True, text=True).stdout.strip() or "not committed"
    elec = electrical(values, pend)
    plt = plotting()
    lo_rec, gain, s11, zin, png_g, png_s = curve_gain_s11(plt, values)
    nf_rec, nf, nf_row, png_nf = curve_nf(plt)
    trim_recs, trim, png_trim, vdda_8 = curve_trim(plt)
    wake_rec, wake, png_wake = curve_wake(plt)
    blk_recs, blk_t, blk_m, b1db, png_blk = curve_blocker(plt, values)
    prof_recs, prof, png_prof = curve_profile(plt)

    code_tt = int(wake["trim_code"])
    zin_text = ", ".join(f"{zr:.1f} {'+' if zi >= 0 else '-'} j{abs(zi):.1f} ohm"
                         for _, zr, zi in zin)
    trim_cmd = ("`PUDRX_TRIM_CODE=N python3 scripts/datasheet.py record -- signoff sim "
                "signoff/pudrx.toml trimcode --corner tt --out build/signoff/ds_trim_N` for "
                "N = 0 to 15, at commit " + " / ".join(sorted({r["commit"] for r in trim_recs})))
    trim_step = (trim[15][2] - trim[0][2]) / 15 / I_NOM_MA * 100
    iq_diff = max(abs(r[k] - r[k + 3]) for r in trim for k in (1, 2, 3))
    iq_agree = ("the two agree to the 0.1 uA that the bench prints" if iq_diff == 0
                else f"the two differ by at most {iq_diff:.4f} mA")
    iq_w, iq_v = worst(values, "tia_iq_trimmed")
    pd_w, pd_v = worst(values, "pd_current")
    wm_w, wm_v = worst(values, "wake_mismatch")
    bs_w, bs_v = worst(values, "bias_startup")
    corners = " / ".join(CORNERS)

    page = f"""<!-- Generated by scripts/datasheet.py (python3 scripts/datasheet.py) from the runs it names; do not edit by hand. -->
# pudrx datasheet

**pudrx**: a 433 MHz mixer-first receiver front end, a hard macro for a sub-GHz wireless
microcontroller. 50 ohm RF input, differential I and Q baseband voltage outputs, a
power-down pin and a 4-bit TIA current trim. Analog, transistor level.

| | |
|---|---|
| Kit | SKY130 (sky130A), the `libs.tech/combined` models |
| Commit | {work_tree_commit()} (the work tree this page was generated from) |
| Electrical characteristics | {SPEC_RUN} |
| Curves | the runs named under each plot |

The core (mixer, I TIA, bias) is drawn in Magic from the kit's device generators and
simulated from its extraction; the Q TIA, the LO buffers and the trim DAC are hand-written
schematics. Every figure comes from ngspice through signoff, the project's sign-off tool,
or from the real-number model where the page says so.

## Block diagram

{diagram}

## Pins

{table(("Pin", "Type", "Direction", "Level", "Function"), PINS)}

The levels of RF and of the outputs are the dcstack bench's over the four corners and the
41 crossed corners (project overview: DC stack, Crossed corners).

## Operating conditions

{table(("Condition", "Min", "Typ", "Max", "Unit", "Notes"), CONDITIONS)}

## Electrical characteristics

Every row of the specification and the project's own rows, from the sign-off run in
`spec/values.csv`: {SPEC_RUN}. Min and max are over the corners and, where the row has
them, the mismatch samples; typical is tt (at 433 MHz for S11). The core (mixer, I TIA,
bias) is simulated from its extraction in every receiver bench; the Q TIA, the LO
buffers and the trim DAC from their schematics. signoff labels a row "schematic"
wherever any cell of its bench has no extraction, so it labels every receiver row
"schematic"; the Netlist column says what was simulated. The drawn core alone (its own
configuration) also passes DRC, LVS and its loop-margin row on Magic's netlist as
extracted; those figures are not in `spec/`.

{elec}

## Curves

At tt (1.8 V, 27 C) on the extracted core, at the code the trim search chose (code
{code_tt} at tt), unless the plot says otherwise.

### Conversion gain against LO frequency

![Conversion gain against LO frequency]({png_g})

Gain bench, RF tone at f_LO, -40 dBm: {joined(gain, "dB", "MHz", 1e6)}. The squares at
433 MHz are the sign-off run's corners ({SPEC_RUN_SHORT}).
Run: {names_run(lo_rec)}.

### S11 against frequency

![S11 against frequency]({png_s})

s11 bench, the LO tuned to each frequency and S11 read at f_LO at the RF pin, after 1.2 us of
settling, with the RF tone at f_LO and the 100 pF coupling and 0.5 pF pad in place:
{joined(s11, "dB", "MHz", 1e6)} (Z_in {zin_text}). The corner points at 400, 433
and 470 MHz are the sign-off run's ({SPEC_RUN_SHORT}). {S11_SCATTER}
Run: {names_run(lo_rec)}.

### Gain drop against blocker level

![Gain drop against blocker level]({png_blk})

Blocker at f_LO + 21.65 MHz, with the -40 dBm tone. Points: the b1db bench (transistors,
three levels about each corner's 1 dB point; `make b1db`) and at -6 dBm the sign-off run's
figure; lines: the real-number model's blocker sweep at the same corners.

B1dB, the headline figure, is the blocker level that drops the gain by 1 dB, linear
between the two levels that bracket 1 dB. The following table gives it at each corner
from the transistors and from the model.

{b1db_table(b1db)}

{blocker_text(blk_t, b1db)}
Runs: {"; ".join(names_run(r) for r in blk_recs)}; the -6 dBm points: {SPEC_RUN_SHORT}.

### Filtering profile (model)

![Filtering profile]({png_prof})

The real-number model's conversion gain against the tone's offset from f_LO: the model,
not the transistors.
Runs: {"; ".join(names_run(r) for r in prof_recs)}.

### Noise figure estimate against IF

![NF estimate against IF]({png_nf})

The specification's estimate (noise bench: .noise of the I TIA with R_th = 4 (R_s + R_sw)
at each input, plus the ideal 4-phase folding penalty, 0.91 dB) at each IF:
{joined(nf, "dB", None)}. The row's figure at 1 MHz, printed by the same runs:
{fmt(nf_row[0])} dB.
Run: {names_run(nf_rec)}.

### TIA current against trim code

![TIA current against trim code]({png_trim})

I and Q TIA quiescent current (both halves of each) at a fixed code, no trim search, LO
static, at 1.62, 1.8 and 1.98 V and 27 C (the I TIA from the extraction, the Q TIA from
its schematic: the same DC circuit; {iq_agree}). At 1.8 V the I TIA draws {fmt(trim[0][2])} mA at
code 0, {fmt(trim[8][2])} mA at code 8 and {fmt(trim[15][2])} mA at code 15 (nominal
{I_NOM_MA:.3f} mA): {trim_step:.2f} % of nominal a code step on average.
Runs: {trim_cmd}.

### Wake-up after power-down

![Wake-up after power-down]({png_wake})

wakewave bench (the wake bench, writing its waveform as well): LO static, no RF, PD high
for 20 us and then released, RF held by the keeper in power-down. The replica current
settles at {fmt(wake["irep_final_ua"])} uA (nominal {I_REP_UA:g} uA) and the output CMs at
{fmt(wake["vcm_i_final_v"])} V (I) and {fmt(wake["vcm_q_final_v"])} V (Q); the wake time, the
last exit from +-2 % and +-10 mV of those, is {fmt(wake["t_wake_us"])} us (dotted line).
Run: {names_run(wake_rec)}.

## Layout

![The drawn core: mixer (left), I TIA (middle), bias (right)](pudrx_core.png)

The drawn core, 520 x 216 um: the mixer's four switches mirrored about the RF node, the I
TIA's two halves mirrored about the core's axis, the bias block with the replica facing the
TIA. Picture by `make layout-png` (KLayout); the file as last committed, in {layout_rev}.

## Application notes

**Trim at 27 C and 1.8 V.** pudrx has no control logic: TRIM[3:0] are static pins, and
the code is chosen outside the part. It is chosen once, at 27 C and 1.8 V, from the
replica current (a 1:10 copy of a TIA half, nominal {I_REP_UA:g} uA): a successive
approximation finds the highest code at or below nominal, and the next code up is taken
instead where it lies closer. The code is then held across supply and temperature. Every
receiver bench starts with this search, for each process corner and mismatch sample, and
the row "TIA quiescent current after trim" is taken after it: worst {fmt(iq_v)} % at
{iq_w} (limit 10 %). At tt the search chose code {code_tt}. Each code step raises the TIA
current by {trim_step:.2f} % of nominal on average at tt (curve above). The benches read
the replica current at a 0 V probe on the replica's own supply, which the top level joins
to VDDA: pudrx has no pin of its own that carries it. On a part, the code is chosen the same
way from the VDDA current with PD low and the LO static, against the typical part's
{vdda_8:.2f} mA at code 8 (the trim curve's run at code 8 and 1.8 V).

**Power-down timing.** PD = 1 opens every mixer switch, turns the TIAs and the bias off
and leaves the keeper on, which holds RF and the TIA inputs near their active common mode;
the supplies then draw {fmt(pd_v)} uA at {pd_w} (limit 10 uA). After PD falls, the replica
current comes within 2 % and the output CMs within 10 mV of their final values in
{by_corner(values, "wake_time")} us at {corners}; with RF precharged to 0 V during
power-down in {by_corner(values, "wake_rf0")} us, and to VDD in
{by_corner(values, "wake_rfvdd")} us; over 20 mismatch samples at ss_cold in at most
{fmt(wm_v)} us ({wm_w}). Start-up from a supply ramp takes at most {fmt(bs_v)} us
({bs_w}). Release PD at least 2 us (the specification's budget) before the listen window.
The wake benches hold the LO static: a wake-up with the LO running was not simulated.

**AC coupling and pad.** RF is DC-coupled to the mixer switches and sits at the input
common mode, which the part sets. Couple the antenna through 100 pF (C0G; 3.7 ohm at
433 MHz). Every bench has the 100 pF in series with the 50 ohm source and 0.5 pF of pad
and ESD from the RF pin to VSS. The gain figures include both. S11 is read at the RF pin,
so the 100 pF lies outside its plane. Seen from the source through the 100 pF, S11 fails
-10 dB at ss_hot at 433 and 470 MHz. In power-down the
keeper holds RF near its active level (under 1 uA), so the 100 pF keeps its charge for the
wake-up; the rows with RF precharged to 0 V and to VDD during power-down cover the case
where something else pulls RF away.

## What was run and what was not

- Electrical characteristics: the sign-off run in `spec/` ({SPEC_RUN}).
- Curves: at tt only, but for the gain drop against blocker level (tt and ff_hot). No
  curve was run at the other corners or at the crossed corners.
- The noise figures are the specification's estimate from .noise of the TIA, not a noise
  simulation of the switching mixer.
- The filtering profile and the blocker lines are the real-number model's, not the
  transistors'.

## Pending

The project's pending list, as it stands:

{table(("Item", "Reason"), pend)}
"""
    write_outputs(page)
    print(f"datasheet.py: wrote {OUT_MD.relative_to(ROOT)} and its plots in "
          f"{OUT_PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
