#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# run_times.py  simulation cost of signoff runs, by bench
# -----------------------------------------------------------------------------
"""Cost of one or more signoff run folders, bench by bench.

    python3 scripts/run_times.py build/signoff/pudrx [build/signoff/crossings ...]

Wall time comes from file times (one ngspice thread a run), so it measures the
machine as loaded during the run. Time points and Newton iterations come from
the `rusage traniter tranpoints` lines that every transient of the benches
(decks and command benches alike) prints, so they do not depend on the machine. Fault reruns (faults/) count as
a bench of their own.
"""
import re
import sys
from pathlib import Path

POINTS = re.compile(r"^Transient timepoints = (\d+)\s*$", re.M)
ITERS = re.compile(r"^Transient iterations = (\d+)\s*$", re.M)


# ---- one run folder ----------------------------------------------------------
def work(run):
    """Time points and iterations over every ngspice log of a run folder."""
    points = iters = 0
    for log in run.rglob("*.log"):
        text = log.read_text(errors="replace")
        points += sum(int(n) for n in POINTS.findall(text))
        iters += sum(int(n) for n in ITERS.findall(text))
    return points, iters


def seconds(run):
    for name in ("run.log", "command.log"):
        cmd, log = run / f"{name}.cmd", run / name
        if cmd.exists() and log.exists():
            return max(0.0, log.stat().st_mtime - cmd.stat().st_mtime)
    return None


def runs(folder):
    """(bench, run name, seconds, points, iterations) for every run of the folder."""
    for bench in sorted((folder / "spec").glob("*")):
        for run in sorted(p for p in bench.glob("*")
                          if (p / "run.log").exists() or (p / "command.log").exists()):
            yield (bench.name, run.name, seconds(run), *work(run))
    faults = folder / "faults"
    if faults.is_dir():
        points, iters = work(faults)
        yield ("faults", "all", None, points, iters)


# ---- table -------------------------------------------------------------------
def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    total_min = total_points = total_iters = 0.0
    print("| Configuration | Bench | Runs | Run at tt (min) | All runs (core-min) "
          "| Time points (k) | Iterations (k) |")
    print("|---|---|---|---|---|---|---|")
    for arg in sys.argv[1:]:
        folder = Path(arg)
        if not (folder / "spec").is_dir():
            sys.exit(f"run_times.py: {folder} holds no spec folder of a signoff run")
        table = {}
        for bench, run, secs, points, iters in runs(folder):
            table.setdefault(bench, []).append((run, secs, points, iters))
        for bench, items in table.items():
            tt = [s for r, s, _, _ in items if s is not None and (r == "tt" or r.startswith("tt_") and "sample" not in r)]
            minutes = sum(s for _, s, _, _ in items if s is not None) / 60
            points = sum(p for _, _, p, _ in items)
            iters = sum(i for _, _, _, i in items)
            total_min += minutes
            total_points += points
            total_iters += iters
            tts = f"{tt[0] / 60:.1f}" if tt else "-"
            mins = f"{minutes:.1f}" if any(s is not None for _, s, _, _ in items) else "-"
            print(f"| {folder.name} | {bench} | {len(items)} | {tts} | {mins} "
                  f"| {points / 1e3:.0f} | {iters / 1e3:.0f} |")
    print(f"\nTotal: {total_min:.0f} core-minutes of simulation wall time (on this machine as "
          f"loaded during the run), {total_points / 1e6:.2f} million transient time points, "
          f"{total_iters / 1e6:.2f} million transient Newton iterations.")


if __name__ == "__main__":
    main()
