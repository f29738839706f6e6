#!/usr/bin/env python3
"""Write benches/sweep.toml: the crossed corners that the specification's ranges allow.

Each of the processes tt, ss, ff, fs and sf at 1.62 V and 1.98 V, at -40 C and 85 C,
with resistors and capacitors high and low: 40 corners, named PROCESS_VDD_TEMP_RC
(fs_162_85_h: fs, 1.62 V, 85 C, res and cap high), and the typical corner tt_180_27_n. The sweep is run once, outside CI,
one bench at a time (python3 scripts/crossings.py --run BENCH), on the drawn core's
extraction (make pex-netlist first); --table prints the README's table from the last
sweep. The crossings that decide something are kept as corners of signoff/crossings.toml,
which CI runs.
"""
import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PROCESSES = ("tt", "ss", "ff", "fs", "sf")
SUPPLIES = (1.62, 1.98)
TEMPS = (-40, 85)
PASSIVES = ("high", "low")
BENCHES = {
    "dcstack": "benches/dcstack.sp",
    "logap": "benches/logap.sp",
    "startup": "benches/startup.sp",
    "wake": "benches/wake.sp",
    "wake_rf0": "benches/wake_rf0.sp",
    "wake_rfvdd": "benches/wake_rfvdd.sp",
    "loop": "benches/loop.sp",
    "blocker": "benches/blocker.sp",
    "gain": "benches/gain.sp",
    "noise": "benches/noise.sp",
    "power": "benches/power.sp",
    "pdcurrent": "benches/pdcurrent.sp",
    "s11": "benches/s11.sp",
}


def name(process, vdd, temp, rc):
    return f"{process}_{int(round(vdd * 100))}_{'m40' if temp < 0 else temp}_{rc[0]}"


def corners():
    yield "tt_180_27_n", "tt", 1.8, 27, "nom"
    for process in PROCESSES:
        for vdd in SUPPLIES:
            for temp in TEMPS:
                for rc in PASSIVES:
                    yield name(process, vdd, temp, rc), process, vdd, temp, rc


def config():
    lines = ["# Written by scripts/crossings.py (do not edit): the crossed corners of the",
             "# specification's ranges, for the sweep run once outside CI:",
             "#   python3 scripts/crossings.py --run BENCH [-j N]",
             'kind = "models"', 'kit = "sky130"', 'name = "sweep"', "",
             "[models]", 'no_liberty = "a design sweep of the receiver benches"', "",
             "[library]",
             'cells = ["pudrx_lobuf", "pudrx_core", "pudrx_tia", "pudrx_trim"]',
             'schematic = "circuits/{cell}.spice"', 'bench = "dcstack"',
             'reason = "analog blocks with no logic function"', "",
             "# the drawn core, extracted (make pex-netlist), as in signoff/pudrx.toml",
             "[[cell]]", 'name = "pudrx_core"', 'layout = "build/layout/pudrx_core.gds"',
             'extracted = "build/pex/pudrx_core.spice"',
             'schematic = ["circuits/pudrx_core.spice", "circuits/pudrx_mixer.spice", "circuits/pudrx_bias.spice"]', ""]
    for cname, process, vdd, temp, rc in corners():
        lines += ["[[corner]]", f'name = "{cname}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        lines += [f'res = "{rc}"', f'cap = "{rc}"', ""] if rc != "nom" else [""]
    for bench, deck in BENCHES.items():
        lines += ["[[bench]]", f'name = "{bench}"', f'deck = "{deck}"', ""]
    return "\n".join(lines)


COLUMNS = [  # (bench, figure, heading, format)
    ("dcstack", "trim_code", "code", "{:.0f}"),
    ("dcstack", "vcm_in_v", "V_CM in (V)", "{:.3f}"),
    ("dcstack", "vcm_out_v", "V_CM out (V)", "{:.3f}"),
    ("dcstack", "headroom_v", "VDDA - VDDT (V)", "{:.3f}"),
    ("dcstack", "rsw_ohm", "R_sw (ohm)", "{:.1f}"),
    ("dcstack", "a_half", "A", "{:.1f}"),
    ("dcstack", "zin_ohm", "Z_in (ohm)", "{:.0f}"),
    ("dcstack", "swing_up_mv", "room up (mV)", "{:.0f}"),
    ("dcstack", "swing_dn_mv", "room down (mV)", "{:.0f}"),
    ("logap", "lo_gap_ps", "LO gap (ps)", "{:.1f}"),
    ("startup", "t_start_us", "start-up (us)", "{:.2f}"),
    ("wake", "t_wake_us", "wake (us)", "{:.2f}"),
    ("wake_rf0", "t_wake_rf0_us", "wake, RF 0 V (us)", "{:.2f}"),
    ("wake_rfvdd", "t_wake_rfvdd_us", "wake, RF VDD (us)", "{:.2f}"),
    ("loop", "pm_deg", "loop margin (deg)", "{:.0f}"),
]


def table():
    """The README's crossed-corner table from the sweep's run folders."""
    import re
    values = {}
    for bench in sorted({c[0] for c in COLUMNS}):
        for log in (ROOT / "build" / "signoff" / f"sweep.{bench}" / "spec" / bench).glob("*/run.log"):
            for name, value in re.findall(r"^(\w+) = (\S+)\s*$", log.read_text(errors="replace"), re.M):
                try:
                    values[log.parent.name, bench, name] = float(value)
                except ValueError:
                    pass
    head = ["crossing"] + [c[2] for c in COLUMNS]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for cname, *_ in corners():
        cells = [cname]
        for bench, figure, _, fmt in COLUMNS:
            v = values.get((cname, bench, figure))
            cells.append(fmt.format(v) if v is not None else "not run")
        lines.append("| " + " | ".join(cells) + " |")
    print("\n".join(lines))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--run", metavar="BENCH", help="run one bench at every crossing")
    ap.add_argument("--table", action="store_true", help="print the table of the last sweep's figures")
    ap.add_argument("-j", type=int, default=3, help="parallel runs (one ngspice thread each)")
    args = ap.parse_args()
    if args.table:
        table()
        return
    path = ROOT / "benches" / "sweep.toml"
    path.write_text(config() + "\n")
    if not args.run:
        print(f"wrote {path.relative_to(ROOT)}")
        return
    if args.run not in BENCHES:
        sys.exit(f"crossings.py: no bench {args.run}; one of {', '.join(BENCHES)}")
    names = ",".join(cname for cname, *_ in corners())
    proc = subprocess.run(["signoff", "sim", "benches/sweep.toml", args.run, "--corner", names,
                           "--samples", "0", "-j", str(args.j), "--out", f"build/signoff/sweep.{args.run}"],
                          cwd=ROOT)
    sys.exit(proc.returncode)

if __name__ == "__main__":
    main()
