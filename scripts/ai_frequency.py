#!/usr/bin/env python3
# ==========================================================================
# ai_frequency.py    Active inductor resonance against trim code
# ==========================================================================
"""Resonance at X against trim code from equation (13) of the thesis.

Reference: "6GHz Active-Inductor Matched Duplexer-less LNA/PA Design
Incorporated with a Bondwire-Antenna", Chapter 3.2, equation (13).
The equation is taken as printed, with gm1 = gm2 and Cgs1 = Cgs2.
"""

import argparse

import numpy as np

BASE_UNITS = 24
UNITS_PER_STEP = 2


def admittance_13(omega, gm, gds, cgs, yl):
    """Single-ended input admittance, equation (13), equal pairs."""
    gm1 = gm2 = gm
    cgs1 = cgs2 = cgs
    s1 = gds + 1j * omega * cgs1
    s2 = yl + 1j * omega * cgs2
    g1 = gds + yl + 1j * omega * (cgs1 + cgs2)
    b2 = s2 * s1 + gm1 * yl * s2
    b1 = gm2 ** 2 * s1 - s2 * b2
    y1 = gm1 * gm2 * (b1 - gm1 * gm2 * g1) / (b1 * s2)
    y2 = gm1 ** 2 * g1 * s2 / b1
    y3 = yl * (gm2 + 1j * omega * cgs2) / s2
    y4 = gm1 * gm2 * g1 * yl * (gm2 + 1j * omega * cgs2) / (b1 * s2)
    return s1 + y1 + y2 + y3 - y4


def sweep(args):
    freq = np.linspace(args.fmin, args.fmax, 4001)
    omega = 2 * np.pi * freq
    rows = []
    for code in range(32):
        scale = ((BASE_UNITS + UNITS_PER_STEP * code) / BASE_UNITS) ** args.exponent
        gm = args.gm * scale
        yl = args.gl * scale + 1j * omega * args.cl
        load = args.gx + 1j * omega * args.cx
        y = admittance_13(omega, gm, args.gds * scale, args.cgs, yl) + load
        z = np.abs(1 / y)
        peak = int(np.argmax(z))
        rows.append((code, freq[peak], z[peak], y[peak].real))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gm", type=float, default=3.80e-3, help="pair gm at code 0, S")
    parser.add_argument("--gds", type=float, default=3.9e-5, help="pair gds at code 0, S")
    parser.add_argument("--cgs", type=float, default=91e-15, help="pair Cgs, F")
    parser.add_argument("--gl", type=float, default=5.42e-3, help="loss conductance at code 0, S")
    parser.add_argument("--cl", type=float, default=0.0, help="capacitance beside the loss, F")
    parser.add_argument("--cx", type=float, default=340e-15, help="capacitance at X, F")
    parser.add_argument("--gx", type=float, default=1 / 390, help="load conductance at X, S")
    parser.add_argument("--exponent", type=float, default=0.5,
                        help="gm and loss against DAC current, 0.5 for square law")
    parser.add_argument("--fmin", type=float, default=0.5e9)
    parser.add_argument("--fmax", type=float, default=6e9)
    args = parser.parse_args()

    rows = sweep(args)
    print("code  f_GHz   |Z|_ohm  Re(Y)_mS  step_MHz")
    previous = None
    for code, freq, z, real in rows:
        step = "" if previous is None else f"{(freq - previous) / 1e6:8.1f}"
        print(f"{code:4d}  {freq / 1e9:6.3f}  {z:7.1f}  {real * 1e3:8.3f}  {step}")
        previous = freq


if __name__ == "__main__":
    main()
