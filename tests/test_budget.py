# ------------------------------------------------------------------------------
# test_budget.py  tests of the mixer and TIA equations
# ------------------------------------------------------------------------------
import cmath
import math
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import budget  # noqa: E402

F_LO = 433e6
R_S = 50.0
R_SW = 8.158
Z_BB = 5764 / 23.01
TT = ["--a", "22.01", "--rf", "5764", "--rsw", "8.158"]


# ------------------------------------------------------------------------------ time steps
# The ideal switched circuit stepped through whole periods with a real tone, with no
# use of the quarter-period turn or of the closed-form pieces: the baseband nodes sit at
# constant voltages, found from each node's charge balance over a period.
def periods(v_bb, tone, r_s, r_sw, duty, cap, count=3, steps=8000):
    """The last of count periods: each node's mean current out of RF, and the
    fundamentals of the RF node's voltage and of the source current."""
    dt = 1 / F_LO / steps
    w = 2 * math.pi * F_LO
    v = 0.0
    for _ in range(count):
        into = [0.0] * 4
        v_1 = i_1 = 0j
        for n in range(steps):
            t = (n + 0.5) * dt
            phase = 4 * (n + 0.5) / steps
            k = int(phase)
            on = phase - k < 4 * duty
            v_s = tone * math.cos(w * t)
            g = 1 / r_s + (1 / r_sw if on else 0)
            v_inf = (v_s / r_s + (v_bb[k] / r_sw if on else 0)) / g
            v = v_inf + (v - v_inf) * math.exp(-g * dt / cap)
            if on:
                into[k] += (v - v_bb[k]) / r_sw / steps
            v_1 += v * cmath.exp(-1j * w * t)
            i_1 += (v_s - v) / r_s * cmath.exp(-1j * w * t)
    return into, v_1, i_1


def linear_solve(m, b):
    n = len(b)
    rows = [list(m[i]) + [b[i]] for i in range(n)]
    for c in range(n):
        p = max(range(c, n), key=lambda r: abs(rows[r][c]))
        rows[c], rows[p] = rows[p], rows[c]
        for r in range(n):
            if r != c:
                f = rows[r][c] / rows[c][c]
                rows[r] = [x - f * y for x, y in zip(rows[r], rows[c])]
    return [rows[i][n] / rows[i][i] for i in range(n)]


def stepped_zin(duty, cap, z_bb=Z_BB):
    base, _, _ = periods([0.0] * 4, 1.0, R_S, R_SW, duty, cap)
    cols = []
    for j in range(4):
        unit = [1.0 if i == j else 0.0 for i in range(4)]
        into, _, _ = periods(unit, 0.0, R_S, R_SW, duty, cap)
        cols.append(into)
    m = [[cols[j][i] - (1 / z_bb if i == j else 0) for j in range(4)] for i in range(4)]
    v_bb = linear_solve(m, [-x for x in base])
    _, v_1, i_1 = periods(v_bb, 1.0, R_S, R_SW, duty, cap)
    return v_1 / i_1


def stepped_held(duty, cap):
    into, _, _ = periods([1.0, 0.0, -1.0, 0.0], 0.0, R_S, R_SW, duty, cap)
    r_th = -1 / into[0]
    into, _, _ = periods([0.0] * 4, 1.0, R_S, R_SW, duty, cap)
    return r_th, r_th * math.hypot(into[0], into[1])


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "budget.py"), *args],
                          capture_output=True, text=True)


# ------------------------------------------------------------------------------ cases
class Budget(unittest.TestCase):
    def test_budget_equations_at_tt(self):
        p = budget.budget(22.01, 5764, R_SW, R_S, 0.5e-12, F_LO)
        self.assertAlmostEqual(p["r_th"], 232.632, places=3)
        self.assertAlmostEqual(p["z_bb"], 250.500, places=2)
        self.assertAlmostEqual(p["cg_db"], 32.27, places=2)
        self.assertAlmostEqual(p["z_pin"].real, 47.5, delta=0.05)
        self.assertAlmostEqual(p["z_pin"].imag, -3.1, delta=0.05)

    def test_quarter_duty_no_capacitance(self):
        gamma = 2 / math.pi ** 2
        r_sh = 4 * gamma / (1 - 4 * gamma) * (R_S + R_SW)
        series = R_SW + r_sh * gamma * Z_BB / (r_sh + gamma * Z_BB)
        z = budget.npath_zin(R_S, R_SW, 0.25, 0.0, Z_BB, F_LO)
        self.assertAlmostEqual(z.real, series, places=9)
        self.assertAlmostEqual(z.real, 50.32, delta=0.01)
        self.assertEqual(z.imag, 0)

    def test_small_capacitance_meets_closed_form(self):
        for duty in (0.25, 0.2, 0.15):
            closed = budget.npath_zin(R_S, R_SW, duty, 0.0, Z_BB, F_LO)
            tiny = budget.npath_zin(R_S, R_SW, duty, 1e-20, Z_BB, F_LO)
            self.assertAlmostEqual(abs(tiny - closed), 0, delta=1e-3)

    def test_time_steps_agree(self):
        for duty, cap in ((0.25, 0.5e-12), (0.2105, 1.343e-12), (0.2, 0.0)):
            z = budget.npath_zin(R_S, R_SW, duty, cap, Z_BB, F_LO)
            stepped = stepped_zin(duty, cap if cap else 1e-18)
            self.assertLess(abs(z - stepped), 0.3, f"duty {duty}, C {cap}: {z} against {stepped}")

    def test_capacitance_is_capacitive_and_counts_once(self):
        z_1 = budget.npath_zin(R_S, R_SW, 0.2105, 1.343e-12, Z_BB, F_LO)
        z_2 = budget.npath_zin(R_S, R_SW, 0.2105, 2 * 1.343e-12, Z_BB, F_LO)
        self.assertLess(z_1.imag, -10)
        self.assertGreater(abs(z_2 - z_1), 5)

    def test_held_figures(self):
        r_th, k_v = budget.held_rth_kv(R_S, R_SW, 0.2, 1e-20, F_LO)
        self.assertAlmostEqual(r_th, (R_S + R_SW) / 0.2, delta=1e-3)
        self.assertAlmostEqual(k_v, math.sin(0.2 * math.pi) / (0.2 * math.pi), places=6)
        r_th, k_v = budget.held_rth_kv(R_S, R_SW, 0.2105, 1.343e-12, F_LO)
        r_step, k_step = stepped_held(0.2105, 1.343e-12)
        self.assertAlmostEqual(r_th, r_step, delta=0.6)
        self.assertAlmostEqual(k_v, k_step, delta=0.001)


class Command(unittest.TestCase):
    def test_prints_every_case(self):
        out = run(*TT, "--duty", "0.2105", "--cnode", "843e-15", "--bench", "55.8-19.8j")
        self.assertEqual(out.returncode, 0, out.stderr)
        for line in ("zin_pin_re_ohm = 47.5", "zin_pin_im_ohm = -3.1",
                     "zin_neither_re_ohm = 48.8", "zin_both_re_ohm = 53.6",
                     "zin_both_im_ohm = -15.5"):
            self.assertIn(line, out.stdout.splitlines())

    def test_missing_input_fails(self):
        for drop in ("--duty", "--cnode", "--a"):
            args = TT + ["--duty", "0.2105", "--cnode", "843e-15"]
            i = args.index(drop)
            del args[i:i + 2]
            out = run(*args)
            self.assertEqual(out.returncode, 2, drop)
            self.assertIn(drop, out.stderr)

    def test_garbled_input_fails(self):
        for name, text in (("--duty", "0.3"), ("--duty", "0"), ("--duty", "nan"),
                           ("--cnode", "843fF"), ("--cnode", "-1e-15"),
                           ("--bench", "55.8-j19.8"), ("--rsw", "inf")):
            args = TT + ["--duty", "0.2105", "--cnode", "843e-15"]
            if name in args:
                args[args.index(name) + 1] = text
            else:
                args += [name, text]
            out = run(*args)
            self.assertEqual(out.returncode, 2, f"{name} {text}")
            self.assertNotIn("zin_", out.stdout)


if __name__ == "__main__":
    unittest.main()
