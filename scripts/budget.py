#!/usr/bin/env python3
"""The plan's mixer and TIA equations (architecture: Budgets), evaluated for the design.

Given the TIA half's loaded open-loop gain A, its feedback resistor R_F and the switch
resistance R_sw (R_s = 50 ohm, 4-phase, 25% duty), prints the conversion gain and the
input impedance that the equations predict, for comparison with the gain and s11 benches
(design review F3: within 1 dB and 10 ohm once C_BB makes the baseband nodes average):

    R_th = 4 (R_s + R_sw)            Z_m = R_F / (1 + A)       (Z_BB, the TIA's input)
    Z_T  = A Z_m / (1 + Z_m / R_th)  CG  = 3.6 Z_T / R_th      (from V_s/2, differential)
    R_sh = 4.3 (R_s + R_sw)          Z_in = R_sh || (R_sw + gamma Z_BB), gamma = 2 / pi^2

The s11 bench reads Z_in at the RF pin, where the bench's 0.5 pF of pad and ESD sit in
parallel, so zin_pin_* adds that capacitance at f_lo to the equation's Z_in.
"""
import argparse
import math

ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
ap.add_argument("--a", type=float, required=True, help="half open-loop gain A, loaded")
ap.add_argument("--rf", type=float, required=True, help="R_F in ohm")
ap.add_argument("--rsw", type=float, required=True, help="R_sw in ohm")
ap.add_argument("--rs", type=float, default=50.0, help="source resistance in ohm")
ap.add_argument("--cpad", type=float, default=0.5e-12, help="pad capacitance at the RF pin in F")
ap.add_argument("--flo", type=float, default=433e6, help="LO frequency in Hz")
args = ap.parse_args()

r_th = 4 * (args.rs + args.rsw)
z_m = args.rf / (1 + args.a)
z_t = args.a * z_m / (1 + z_m / r_th)
cg_db = 20 * math.log10(3.6 * z_t / r_th)
r_sh = 4.3 * (args.rs + args.rsw)
branch = args.rsw + 2 / math.pi ** 2 * z_m
z_in = r_sh * branch / (r_sh + branch)
print(f"r_th_ohm = {r_th:.1f}")
print(f"z_bb_ohm = {z_m:.1f}")
print(f"cg_eq_db = {cg_db:.2f}")
z_pin = 1 / (1 / z_in + 2j * math.pi * args.flo * args.cpad)
print(f"zin_eq_ohm = {z_in:.1f}")
print(f"zin_pin_re_ohm = {z_pin.real:.1f}")
print(f"zin_pin_im_ohm = {z_pin.imag:.1f}")
