#!/usr/bin/env python3
"""The simulation budget of a signoff run, as count x cost: for each bench of the run's
folder (build/signoff/NAME/spec/BENCH/RUN/), how many runs it made, the wall time of its
run at the typical corner (the time from the run's command line being written to its
log's last write; one ngspice thread a run), and the sum over its runs.

    python3 scripts/run_times.py build/signoff/pudrx [build/signoff/crossings ...]

Prints a markdown table and the total in core-minutes. It reads file times only, so it
measures the machine it ran on, loaded as it was; it says so in its last line.
"""
import sys
from pathlib import Path


def runs(folder):
    for bench in sorted((folder / "spec").glob("*")):
        for run in sorted(p for p in bench.glob("*") if (p / "run.log").exists()):
            start = (run / "run.log.cmd").stat().st_mtime if (run / "run.log.cmd").exists() else None
            end = (run / "run.log").stat().st_mtime
            if start is not None:
                yield bench.name, run.name, max(0.0, end - start)


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    total = 0.0
    print("| Configuration | Bench | Runs | Run at tt (min) | All runs (core-min) |")
    print("|---|---|---|---|---|")
    for arg in sys.argv[1:]:
        folder = Path(arg)
        if not (folder / "spec").is_dir():
            sys.exit(f"run_times.py: {folder} holds no spec folder of a signoff run")
        table = {}
        for bench, run, seconds in runs(folder):
            table.setdefault(bench, []).append((run, seconds))
        for bench, items in table.items():
            tt = [s for r, s in items if r == "tt" or r.startswith("tt_") and "sample" not in r]
            tts = f"{tt[0] / 60:.1f}" if tt else "-"
            sub = sum(s for _, s in items) / 60
            total += sub
            print(f"| {folder.name} | {bench} | {len(items)} | {tts} | {sub:.1f} |")
    print(f"\nTotal: {total:.0f} core-minutes of simulation (wall time of each single-threaded run, "
          f"on this machine as loaded during the run).")


if __name__ == "__main__":
    main()
