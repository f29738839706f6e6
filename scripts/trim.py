#!/usr/bin/env python3
"""Trim bench of pudrx (row tia_iq_trimmed), run by signoff as a command bench.

For the corner and mismatch sample that signoff sets up ($SIGNOFF_HEADER holds its models,
temperature, supply and seed; $SIGNOFF_NETLIST the listed cells), this script writes one
ngspice deck: the receiver (the listed cells from $SIGNOFF_NETLIST, the drawn core among
them as signoff supplies it, extracted or schematic; the top from circuits/pudrx.spice) with the common stimulus, the trim search (benches/trim_search.inc:
the code is chosen at 27 C and 1.8 V from the replica current), then, back at the corner's
own supply and temperature, a transient with the LO static and PD low, from which the mean
supply currents of the I TIA and the Q TIA are read over the last microsecond. It prints

    trim_code     the code the search chose
    iq_i_ma       I TIA quiescent current (both halves, VDDA_TI)
    iq_q_ma       Q TIA quiescent current (VDDA_TQ)
    iq_error_pct  worst over I and Q of |I - I_nom| / I_nom, I_nom = 3.744 mA (208 units)

With --code N, or --fixed-from-env and PUDRX_TRIM_CODE=N (make trim), there is no search: the code is N, and the I and Q TIA currents
and the whole VDDA current (i_vdda_ma_*) are printed at 1.62, 1.8 and 1.98 V at the corner's temperature (review F2).
It exits non-zero when ngspice fails or a figure is missing.
"""
import argparse
import os
import sys
from pathlib import Path

import spice

ROOT = Path(__file__).resolve().parent.parent
I_NOM = 208 * 18e-6     # TIA pair quiescent current: 208 units of I_ref = 18 uA (circuits/pudrx_tia.spice)
SUPPLIES = (1.62, 1.8, 1.98)


def fail(msg):
    print(f"trim.py: {msg}", file=sys.stderr)
    sys.exit(1)


def deck(body):
    return spice.receiver("pudrx trim bench (scripts/trim.py)", body, "trim.py")


def quiescent(vdda=False):
    """LO static, PD low, no RF: mean TIA currents (and VDDA's) over the last microsecond."""
    extra = " i(vdda)" if vdda else ""
    text = f"""alterparam lo_run = 0
alterparam rf_on = 0
reset
save i(v.xdut.vprobe_ti) i(v.xdut.vprobe_tq){extra}
option method=gear
tran 10n 3u 0 20n
rusage traniter tranpoints
meas tran q_ii avg i(v.xdut.vprobe_ti) from=2u to=3u
meas tran q_iq avg i(v.xdut.vprobe_tq) from=2u to=3u
let q_ii_ma = q_ii * 1e3
let q_iq_ma = q_iq * 1e3
"""
    if vdda:
        text += """meas tran q_ia avg i(vdda) from=2u to=3u
let q_ia_ma = -q_ia * 1e3
"""
    return text


def searched():
    return f""".include {ROOT}/benches/trim_search.inc
.control
set num_threads=1
{quiescent()}echo "iq_i_ma = $&q_ii_ma"
echo "iq_q_ma = $&q_iq_ma"
.endc"""


def fixed(code):
    runs = []
    for v in SUPPLIES:
        tag = f"{int(round(v * 100))}"
        runs.append(f"""alterparam vdd = {v}
{quiescent(vdda=True)}echo "iq_i_ma_{tag} = $&q_ii_ma"
echo "iq_q_ma_{tag} = $&q_iq_ma"
echo "i_vdda_ma_{tag} = $&q_ia_ma"
""")
    return f""".control
set num_threads=1
alterparam tcode = {code}
echo "trim_code = {code}"
{''.join(runs)}.endc"""


def run(text):
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "trim.sp"
    path.write_text(text)
    return spice.run(path, "trim.py")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--code", type=int, help="fixed code 0..15, no search")
    ap.add_argument("--fixed-from-env", action="store_true",
                    help="fixed code from $PUDRX_TRIM_CODE (make trim CODE=n)")
    args = ap.parse_args()
    if args.fixed_from_env:
        text = os.environ.get("PUDRX_TRIM_CODE", "")
        if not text.isdigit():
            fail(f"PUDRX_TRIM_CODE must be a code 0..15, not '{text}'")
        args.code = int(text)
    if args.code is not None:
        if not 0 <= args.code <= 15:
            fail(f"code {args.code} is outside 0..15")
        fig = run(deck(fixed(args.code)))
        for v in SUPPLIES:
            tag = f"{int(round(v * 100))}"
            for key in (f"iq_i_ma_{tag}", f"iq_q_ma_{tag}", f"i_vdda_ma_{tag}"):
                if key not in fig:
                    fail(f"{key} missing")
                print(f"{key} = {fig[key]:.4f}")
        print(f"trim_code = {args.code}")
        return
    fig = run(deck(searched()))
    for key in ("trim_code", "trim_irep_ua", "iq_i_ma", "iq_q_ma"):
        if key not in fig:
            fail(f"{key} missing")
    err = max(abs(fig[k] * 1e-3 - I_NOM) / I_NOM * 100 for k in ("iq_i_ma", "iq_q_ma"))
    print(f"trim_code = {int(fig['trim_code'])}")
    print(f"trim_irep_ua = {fig['trim_irep_ua']:.2f}")
    print(f"iq_i_ma = {fig['iq_i_ma']:.4f}")
    print(f"iq_q_ma = {fig['iq_q_ma']:.4f}")
    print(f"iq_error_pct = {err:.3f}")


if __name__ == "__main__":
    main()
