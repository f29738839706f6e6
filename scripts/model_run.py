#!/usr/bin/env python3
"""Run the pudrx real-number model (model/pudrx.sv) through its testbench
(model/tb_pudrx.sv) and print its figures.

    python3 scripts/model_run.py --params FILE --out DIR [--tests gain,if,blocker,profile,nf]
                                 [--dt SECONDS] [--seed N] [--nf-record SECONDS]
                                 [--sim verilator|icarus] [--print-curves]

FILE holds the model's parameters, one `NAME = value` a line (SI units, `#` starts a
comment); model/params_example.txt is a copy of the tt set. Each test is one simulator run
(one process at a time, one core); every figure is printed as `name = value` and the
set is written to DIR/figures.txt, with the CSV curves (blocker_sweep.csv, profile.csv)
in DIR. Tests (model/tb_pudrx.sv describes each): gain, if, blocker, profile, nf, and
wake (power-down and wake-up; not in the default set).

Simulator: Verilator (--binary --timing, one build job, the C++ at -O2, no -march),
built once into build/model/verilator-seedN (33 s here) and rebuilt only when the
sources or the build command change (a stamp holds their digest; a lock keeps parallel
callers from building at once). Icarus Verilog (iverilog -g2012, vvp) runs the same
sources to the same printed figures (gain, if, profile and wake at tt, gain and blocker at
ff_hot, with the model that carries the inverters' devices, the rail and the CMFB), but far
too slowly for the set: the blocker sweep took 294 s under vvp against 1.6 s under
Verilator, so the nf run's 2 ms records would take hours. --sim icarus stays as a
cross-check. Verilator compiles each instance's processes separately, so the testbench
runs its sweeps as segments on five model instances (70 side-by-side instances took
105 s to build).
The default set (gain, if, blocker, profile, nf) ran in 102 s on one core here, 100 s
of it the nf run's two 2 ms records (tt, make model-check at d846377).

--dt sets the model's fixed step (default 0.5 ns, the model's own); --seed the nf run's
noise seed (a module parameter, so each seed is its own build); --nf-record the nf
run's record length (default 2 ms; see model/tb_pudrx.sv for the repeatability).

It exits non-zero when the build or a run fails, when a run reports an error, or when a
figure or curve is missing or not a number; DIR/figures.txt is then not written.
"""
import argparse
import fcntl
import hashlib
import math
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "pudrx.sv", ROOT / "model" / "tb_pudrx.sv"]
BUILD = ROOT / "build" / "model"
TOP = "tb_pudrx"

DEFAULT_TESTS = ("gain", "if", "blocker", "profile", "nf")
# figures each test must print, and the CSV curves it must write (file, data rows)
FIGURES = {
    "gain": ("conv_gain_db", "conv_gain_eq_db", "dvi_mv", "dvq_mv", "vcm_v", "i_tia_ma"),
    "if": ("gain_if_db", "gain_if_q_db", "iq_phase_deg", "iq_gain_imbalance_db"),
    "blocker": ("conv_gain_blk_ref_db", "gain_drop_6dbm_db", "b1db_dbm", "vddt_shift_6dbm_mv",
                "cm_shift_6dbm_mv"),
    "profile": ("gain_0m1_db", "bw_3db_mhz", "rej_21m65_db"),
    "nf": ("nf_db", "nf_blocker_db", "nf_record_us", "vn_out_i_nv_rthz"),
    "wake": ("i_tia_pd_ua", "pd_out_v", "wake_out_us", "i_tia_wake_ma"),
}
CURVES = {"blocker": (("blocker_sweep.csv", 31),), "profile": (("profile.csv", 26),)}

# parameters the model reads (pudrx.sv); any other name in a file is an error
TIA_KEYS = ("A0", "GO", "CO", "FG", "RF", "CF", "CBB", "VCM", "EN", "VT0", "VG0", "AF", "GRES",
            "ISN", "VTN", "NN", "LN", "VKN", "MN", "ISP", "VTP", "NP", "LP", "VKP", "MP", "GBP",
            "GS", "CT", "GCM", "GCMT", "ICM")
REQUIRED = ("RSW", "DUTY", "TEMP_K", "ICORE", "T_WAKE", "VDD") + tuple(
    f"{p}_{k}" for p in ("I", "Q") for k in TIA_KEYS)
OPTIONAL = ("RS", "KV", "VCM_PD", "F_LO", "TRIM")   # TRIM: the testbench's code for i_tia
NF_RECORD = 2.0e-3
TIMEOUT = 1800          # s, per run


def fail(msg):
    print(f"model_run.py: {msg}", file=sys.stderr)
    sys.exit(1)


def read_params(path):
    params = {}
    try:
        text = Path(path).read_text()
    except OSError as e:
        fail(f"cannot read the parameter file: {e}")
    for n, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        m = re.fullmatch(r"([A-Za-z][A-Za-z0-9_]*)\s*=\s*(\S+)", line)
        if not m:
            fail(f"{path}:{n}: not a `NAME = value` line: {line}")
        name, value = m.group(1).upper(), m.group(2)
        try:
            x = float(value)
        except ValueError:
            fail(f"{path}:{n}: {name} = {value} is not a number")
        if not math.isfinite(x):
            fail(f"{path}:{n}: {name} = {value} is not finite")
        if name in params:
            fail(f"{path}:{n}: {name} given twice")
        params[name] = x
    missing = [k for k in REQUIRED if k not in params]
    if missing:
        fail(f"{path}: required parameters missing: {', '.join(missing)}")
    unknown = [k for k in params if k not in REQUIRED and k not in OPTIONAL]
    if unknown:
        fail(f"{path}: not parameters of the model: {', '.join(unknown)}")
    return params


def sources_digest(cmd):
    h = hashlib.sha256(" ".join(cmd).encode())
    for src in SOURCES:
        h.update(src.read_bytes())
    return h.hexdigest()


def build(sim, seed):
    """Build the testbench once; returns the command that runs it."""
    BUILD.mkdir(parents=True, exist_ok=True)
    folder = BUILD / f"{sim}-seed{seed}"
    if sim == "verilator":
        exe = folder / "obj" / f"V{TOP}"
        cmd = ["verilator", "--binary", "-j", "1", "--timing", "--no-sched-zero-delay",
               "--top-module", TOP, f"-GNF_SEED={seed}", "-CFLAGS", "-O2",
               "-Mdir", str(folder / "obj")] + [str(s) for s in SOURCES]
        run = [str(exe)]
    else:
        exe = folder / "tb.vvp"
        cmd = ["iverilog", "-g2012", "-s", TOP, f"-P{TOP}.NF_SEED={seed}",
               "-o", str(exe)] + [str(s) for s in SOURCES]
        run = ["vvp", "-n", str(exe)]
    if shutil.which(cmd[0]) is None:
        fail(f"{cmd[0]} is not on PATH")
    digest = sources_digest(cmd)
    stamp = folder / "stamp"
    with open(BUILD / f".{sim}-seed{seed}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if exe.exists() and stamp.exists() and stamp.read_text().strip() == digest:
            print(f"# build: {folder.relative_to(ROOT)} up to date", file=sys.stderr)
            return run
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        t0 = time.time()
        proc = subprocess.run(cmd, cwd=folder, capture_output=True, text=True)
        (folder / "build.log").write_text(proc.stdout + proc.stderr)
        if proc.returncode != 0 or not exe.exists():
            sys.stderr.write(proc.stdout[-3000:] + proc.stderr[-3000:])
            fail(f"the {sim} build failed (exit {proc.returncode}); see {folder / 'build.log'}")
        if sim == "verilator":                    # keep the executable, drop the objects
            for pattern in ("*.gch", "*.o", "*.a"):
                for f in (folder / "obj").glob(pattern):
                    f.unlink()
        stamp.write_text(digest + "\n")
        print(f"# build: {folder.relative_to(ROOT)} in {time.time() - t0:.1f} s", file=sys.stderr)
    return run


def run_test(run, test, params, args, out):
    plusargs = [f"+TEST={test}", f"+OUT={out}"]
    plusargs += [f"+{k}={int(v)}" if k == "TRIM" else f"+{k}={v!r}" for k, v in params.items()]
    if args.dt is not None:
        plusargs.append(f"+DT={args.dt!r}")
    plusargs.append(f"+NF_TREC={args.nf_record!r}")
    for name, _ in CURVES.get(test, ()):
        (out / name).unlink(missing_ok=True)
    t0 = time.time()
    try:
        proc = subprocess.run(run + plusargs, cwd=BUILD, capture_output=True, text=True,
                              timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        return None, f"{test}: no end after {TIMEOUT} s", 0.0
    wall = time.time() - t0
    text = proc.stdout + proc.stderr
    (out / f"run-{test}.log").write_text(text)
    if proc.returncode != 0:
        return None, f"{test}: the simulator exited {proc.returncode}:\n{text[-2000:]}", wall
    # Icarus reports some run-time errors without an exit status
    if re.search(r"^(%Error|%Warning|ERROR|FATAL|VVP ERROR)|\bERROR:", text, re.M):
        return None, f"{test}: the run reported an error:\n{text[-2000:]}", wall
    figures = {}
    for name, value in re.findall(r"^([a-z0-9_]+) = (\S+)\s*$", proc.stdout, re.M):
        figures[name] = value
    problems = []
    for name in FIGURES[test]:
        if name not in figures:
            problems.append(f"{test}: figure {name} missing")
            continue
        try:
            x = float(figures[name])
        except ValueError:
            x = math.nan
        if not math.isfinite(x):
            problems.append(f"{test}: figure {name} = {figures[name]} is not a number")
    for name, rows in CURVES.get(test, ()):
        path = out / name
        if not path.exists():
            problems.append(f"{test}: curve {name} missing")
            continue
        lines = [ln for ln in path.read_text().splitlines()[1:] if ln.strip()]
        bad = [ln for ln in lines
               if not all(math.isfinite(float(c)) for c in ln.split(",") if c.strip())]
        if len(lines) != rows or bad:
            problems.append(f"{test}: curve {name} has {len(lines)} rows ({rows} expected), "
                            f"{len(bad)} not numbers")
    return figures, "\n".join(problems), wall


def main():
    ap = argparse.ArgumentParser(
        description="Run the pudrx real-number model's tests and print their figures.",
        epilog="Exits non-zero when the build or a run fails or a figure is missing.")
    ap.add_argument("--params", required=True, help="parameter file (NAME = value lines)")
    ap.add_argument("--out", required=True, help="folder for figures.txt and the CSV curves")
    ap.add_argument("--tests", default=",".join(DEFAULT_TESTS),
                    help="comma-separated tests (default: %(default)s; also: wake)")
    ap.add_argument("--dt", type=float, default=None,
                    help="model step in seconds, a whole even number of ps (default 0.5e-9)")
    ap.add_argument("--seed", type=int, default=1, help="noise seed of the nf test (default 1)")
    ap.add_argument("--nf-record", type=float, default=NF_RECORD,
                    help="nf record length in seconds (default %(default)g)")
    ap.add_argument("--sim", choices=("verilator", "icarus"), default="verilator",
                    help="simulator (default verilator; icarus is far slower)")
    ap.add_argument("--print-curves", action="store_true",
                    help="also print the blocker sweep and the filtering profile as tables "
                         "(make model-check)")
    args = ap.parse_args()

    tests = [t.strip() for t in args.tests.split(",") if t.strip()]
    unknown = [t for t in tests if t not in FIGURES]
    if not tests or unknown:
        fail(f"unknown tests: {', '.join(unknown) or '(none given)'}; "
             f"choose from {', '.join(FIGURES)}")
    if args.seed < 1:
        fail("--seed must be a positive integer")
    if not args.nf_record > 0:
        fail("--nf-record must be positive")
    params = read_params(args.params)
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    (out / "figures.txt").unlink(missing_ok=True)

    run = build(args.sim, args.seed)
    lines, errors, t_all = [], [], 0.0
    for test in tests:
        figures, problem, wall = run_test(run, test, params, args, out)
        t_all += wall
        print(f"# {test}: {wall:.1f} s", file=sys.stderr)
        if figures is not None:
            for name in FIGURES[test]:
                if name in figures:
                    print(f"{name} = {figures[name]}")
                    lines.append(f"{name} = {figures[name]}")
        if problem:
            errors.append(problem)
            for name, _ in CURVES.get(test, ()):
                (out / name).unlink(missing_ok=True)      # no curve from a failed run
    print(f"# runs: {t_all:.1f} s", file=sys.stderr)
    if errors:
        for e in errors:
            print(f"model_run.py: {e}", file=sys.stderr)
        fail(f"{len(errors)} of {len(tests)} tests failed; {out / 'figures.txt'} not written")
    head = [
        "# pudrx real-number model figures (scripts/model_run.py)",
        f"# parameters: {args.params}; tests: {','.join(tests)}; simulator: {args.sim}; "
        f"step: {args.dt if args.dt is not None else 5e-10:g} s; nf seed {args.seed}, "
        f"record {args.nf_record:g} s",
    ]
    (out / "figures.txt").write_text("\n".join(head + lines) + "\n")
    if args.print_curves:
        for test in tests:
            for name, _ in CURVES.get(test, ()):
                print_curve(out / name)


def print_curve(path):
    """A curve's CSV as an aligned table, each line starting with '#' so that no
    `name = value` reader takes it for a figure."""
    rows = [ln.split(",") for ln in path.read_text().splitlines() if ln.strip()]
    print(f"# {path.name}:")
    for row in rows:
        print("#   " + "  ".join(f"{c.strip():>14}" for c in row))


if __name__ == "__main__":
    main()
