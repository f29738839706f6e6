#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one device each (make pex).

Magic writes every finger of a drawn transistor as a device of its own: the core's
extraction holds about ten times the devices of its schematic, and every receiver bench
simulates it. Fingers that share model, width, length and all four nets are one device
in parallel, so this writes them as one instance with m = mult = the finger count (the
kit's mismatch reads mult: the merged device draws the sigma of its summed area, as its
fingers do together). Drain and source are taken as a pair, whichever way Magic wrote
them; the diffusion areas and perimeters are the fingers' means on each side. Resistors,
capacitors, bipolars and every wiring capacitor pass unchanged, so the netlist keeps all
of Magic's capacitance.

    python3 scripts/pex_merge.py IN.spice OUT.spice

Prints how many devices went in and came out. Exits non-zero on a line it cannot read.
"""
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet\w*", re.I)


def values(words):
    out = OrderedDict()
    for word in words:
        if "=" not in word:
            raise ValueError(word)
        key, value = word.split("=", 1)
        out[key.lower()] = value
    return out


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def merge(lines):
    out, groups, count_in = [], OrderedDict(), 0
    for line in lines:
        words = line.split()
        if not words or not words[0][0] in "Xx" or len(words) < 6 or not MOS.fullmatch(words[5]):
            out.append(("line", line))
            continue
        count_in += 1
        d, g, s, b, model = words[1:6]
        vals = values(words[6:])
        if "m" in vals or "mult" in vals or vals.get("nf", "1") not in ("1", "1.0"):
            out.append(("line", line))  # already a multiple: left as it is
            continue
        a, c = sorted((d, s))
        key = (model.lower(), vals["w"], vals["l"], g, b, a, c)
        if key not in groups:
            groups[key] = []
            out.append(("group", key))
        side = {d: ("ad", "pd"), s: ("as", "ps")}
        groups[key].append({a: [number(vals[k]) for k in side[a]], c: [number(vals[k]) for k in side[c]]}
                           if a != c else {a: [(number(vals["ad"]) + number(vals["as"])) / 2,
                                               (number(vals["pd"]) + number(vals["ps"])) / 2]})
    text, n = [], 0
    for kind, item in out:
        if kind == "line":
            text.append(item)
            continue
        model, w, l, g, b, a, c = item
        fingers = groups[item]
        k = len(fingers)
        mean = lambda node, i: sum(f.get(node, f.get(a))[i] for f in fingers) / k
        n += 1
        text.append(f"Xm{n} {a} {g} {c} {b} {model} w={w} l={l} ad={mean(a, 0):.6g} pd={mean(a, 1):.6g} "
                    f"as={mean(c, 0):.6g} ps={mean(c, 1):.6g} m={k} mult={k}")
    return text, count_in, n + sum(1 for kind, item in out if kind == "line" and MOS.search(item) and item[:1] in "Xx")


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    src, dst = Path(sys.argv[1]), Path(sys.argv[2])
    lines = src.read_text().splitlines()
    # join continuation lines first
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    try:
        text, count_in, count_out = merge(joined)
    except (ValueError, KeyError) as error:
        sys.exit(f"pex_merge.py: cannot read a device in {src}: {error}")
    header = [f"* {src.name} with its parallel fingers merged by scripts/pex_merge.py (generated; not committed)"]
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join(header + text) + "\n")
    print(f"pex_merge.py: {count_in} transistors in, {count_out} out; wrote {dst}")


if __name__ == "__main__":
    main()
