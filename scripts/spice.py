"""ngspice decks of the command benches (scripts/trim.py, scripts/model.py).

receiver(title, body, prog) is a deck's text: the corner that signoff sets up
($SIGNOFF_HEADER: models, temperature, supply, seed), the listed cells ($SIGNOFF_NETLIST:
the drawn core from its extraction where the configuration says so), the top
(circuits/pudrx.spice) and the common stimulus, then the bench's own lines.
run(path, prog) runs `ngspice -b path` in the deck's folder, writes the output beside it
(path with .log), and returns the figures, every line `name = value` of its output as a
float. It exits non-zero, naming prog and the log, when ngspice exits non-zero, when it
reports an error, or when a figure line does not parse.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def fail(prog, msg):
    print(f"{prog}: {msg}", file=sys.stderr)
    sys.exit(1)


def receiver(title, body, prog):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        fail(prog, "SIGNOFF_HEADER and SIGNOFF_NETLIST are not set (run through signoff)")
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/circuits/pudrx.spice",
        f".include {ROOT}/benches/stimulus.inc",
        body,
        ".end", ""])


def run(path, prog):
    log = path.with_suffix(".log")
    proc = subprocess.run(["ngspice", "-b", str(path)], cwd=path.parent,
                          capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    log.write_text(out)
    if proc.returncode != 0:
        fail(prog, f"ngspice exited {proc.returncode}; see {log}")
    if re.search(r"^\s*(Error|ERROR)\b", out, re.M):
        fail(prog, f"ngspice reported an error; see {log}")
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", proc.stdout, re.M):
        try:
            figures[name] = float(value)
        except ValueError:
            fail(prog, f"unparsed figure line in {log}: {name} = {value}")
    return figures
