#!/usr/bin/env python3
"""B1dB of pudrx at each corner: the transistors' sweep beside the model's (make b1db)."""
import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
TARGET_DB = 1.0


def fail(msg):
    print(f"b1db.py: {msg}", file=sys.stderr)
    sys.exit(1)


def b1db(points):
    """Blocker level of 1 dB gain drop, linear between the two levels that bracket it;
    None where the sweep does not bracket it."""
    points = sorted(points)
    for (l1, d1), (l2, d2) in zip(points, points[1:]):
        if d1 < 1.0 <= d2:
            return l1 + (1.0 - d1) / (d2 - d1) * (l2 - l1)
    return None


def self_check():
    """Known answers of b1db() and of reading a run's log; exits non-zero on a miss."""
    import tempfile
    misses = []
    def expect(what, got, want):
        if got != want and not (got is not None and want is not None and abs(got - want) < 1e-12):
            misses.append(f"{what}: {got} where {want} was expected")
    expect("bracketed", b1db([(-5.0, 0.5), (-3.0, 1.5)]), -4.0)
    expect("levels in the other order", b1db([(-3.0, 1.5), (-5.0, 0.5)]), -4.0)
    expect("unequal spacing", b1db([(-6.0, 0.2), (-4.0, 0.6), (0.0, 1.2)]), -4.0 / 3.0)
    expect("first crossing", b1db([(-4.0, 0.8), (-2.0, 1.2), (0.0, 0.9), (2.0, 3.0)]), -3.0)
    expect("never reaching 1 dB", b1db([(-4.0, 0.2), (-2.0, 0.9)]), None)
    expect("above 1 dB from the start", b1db([(-4.0, 1.2), (-2.0, 2.0)]), None)
    with tempfile.TemporaryDirectory() as tmp:
        log = Path(tmp) / "spec" / "b1db" / "tt_run" / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text("blk_dbm_1 = -3\ngain_drop_db_1 = 0.5\nblk_dbm_2 = -1\n")
        proc = subprocess.run([sys.executable, __file__, "--corners", "tt", "--runs", tmp],
                              capture_output=True, text=True)
        if proc.returncode == 0 or "no gain drop" not in proc.stderr:
            misses.append("a level without its drop was not refused")
    for m in misses:
        print(f"b1db.py: self-check: {m}", file=sys.stderr)
    print(f"b1db.py self-check: {7 - len(misses)} passed, {len(misses)} failed")
    sys.exit(1 if misses else 0)


def figures(text):
    return {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)\s*$", text, re.M)}


def transistor_sweep(corner, runs=None):
    folder = Path(runs) if runs else ROOT / "build" / "signoff" / f"b1dbsweep_{corner}"
    logs = sorted(folder.glob("spec/b1db/*/run.log"))
    if len(logs) != 1:
        fail(f"{corner}: expected one run of bench b1db in build/signoff/b1dbsweep_{corner} "
             f"(found {len(logs)})")
    fig = figures(logs[0].read_text())
    points = []
    for k in range(1, 7):
        if f"blk_dbm_{k}" in fig:
            if f"gain_drop_db_{k}" not in fig:
                fail(f"{corner}: level {k} has no gain drop in {logs[0]}")
            points.append((fig[f"blk_dbm_{k}"], fig[f"gain_drop_db_{k}"]))
    if len(points) < 2:
        fail(f"{corner}: fewer than two blocker levels in {logs[0]}")
    return points


def model_sweep(corner):
    params = ROOT / "model" / "params" / f"{corner}.txt"
    out = ROOT / "build" / "model" / f"b1db_{corner}"
    proc = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_run.py"),
                           "--params", str(params), "--out", str(out), "--tests", "blocker"],
                          capture_output=True, text=True)
    if proc.returncode != 0:
        sys.stderr.write(proc.stderr[-2000:])
        fail(f"{corner}: the model's blocker sweep failed")
    rows = (out / "blocker_sweep.csv").read_text().splitlines()[1:]
    return [tuple(map(float, r.split(","))) for r in rows if r.strip()]


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--runs", help="the transistor run's folder in place of "
                    "build/signoff/b1dbsweep_CORNER (one corner)")
    ap.add_argument("--self-check", action="store_true",
                    help="check the B1dB interpolation and the log reading on known answers")
    args = ap.parse_args()
    if args.self_check:
        self_check()
    corners = [c for c in args.corners.split(",") if c]
    table, worst = [], 0.0
    for corner in corners:
        tr = transistor_sweep(corner, args.runs)
        md = model_sweep(corner)
        b_tr, b_md = b1db(tr), b1db(md)
        if b_tr is None:
            fail(f"{corner}: the transistors' drop does not cross 1 dB between "
                 f"{tr[0][0]:g} and {tr[-1][0]:g} dBm ({', '.join(f'{d:.3f}' for _, d in tr)} dB)")
        if b_md is None:
            fail(f"{corner}: the model's drop does not cross 1 dB in its sweep")
        model_at = {lev: d for lev, d in md}
        drops = " / ".join(f"{lev:g}: {d:.3f} ({model_at[lev]:.3f})" if lev in model_at
                           else f"{lev:g}: {d:.3f}" for lev, d in tr)
        table.append((corner, drops, b_tr, b_md, b_md - b_tr))
        worst = max(worst, abs(b_md - b_tr))
    print("corner   | transistors' drop in dB at each level in dBm (model's) | B1dB transistors | B1dB model | model - transistors")
    for corner, drops, b_tr, b_md, diff in table:
        print(f"{corner:8s} | {drops} | {b_tr:.2f} dBm | {b_md:.2f} dBm | {diff:+.2f} dB")
    verdict = "within" if worst <= TARGET_DB else "NOT within"
    print(f"b1db: worst difference {worst:.2f} dB, {verdict} {TARGET_DB:g} dB")
    if not math.isfinite(worst):
        fail("a B1dB is not a number")


if __name__ == "__main__":
    main()
