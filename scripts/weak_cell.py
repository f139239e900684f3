#!/usr/bin/env python3
"""Threshold shifts that make a bitcell's read current N sigma weak.

The cell is moved to the linearised most probable point of a read current N
sigma below its mean: dVt_i = -N s_i^2 g_i / sigma_I, with g_i = dI/dVt_i and
sigma_I = sqrt(sum s_i^2 g_i^2). The current then falls by N sigma_I.
"""

import math

# the kit's mismatch coefficients, V um
NFET_MM_VTH0 = 3.356e-3
PFET_MM_VTH0 = 5.856e-3


def nfet_geometry(w, l):
    """The nfet's geometry factor on its threshold terms (w, l in um)."""
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


def mismatch_sigma(kind, w, l, mult=1):
    """One device's threshold mismatch sigma in volts. The pfet's term is not scaled by its geometry factor."""
    if w <= 0 or l <= 0:
        raise ValueError(f"w and l must be positive, not {w} and {l}")
    area = math.sqrt(l * w * mult)
    if kind == "nfet":
        return NFET_MM_VTH0 / area * nfet_geometry(w, l)
    if kind == "pfet":
        return PFET_MM_VTH0 / area
    raise ValueError(f"unknown device kind {kind!r}")


def weak_shifts(sigmas, gains, n_sigma=4.0):
    """The shifts dVt_i (V) and sigma_I (A) for devices with mismatch sigmas (V) and gains dI/dVt (A/V)."""
    if len(sigmas) != len(gains) or not sigmas:
        raise ValueError("one gain is needed for each sigma")
    sigma_current = math.sqrt(sum((s * g) ** 2 for s, g in zip(sigmas, gains)))
    if not sigma_current > 0:
        raise ValueError("the read current does not depend on any device")
    return [-n_sigma * s * s * g / sigma_current for s, g in zip(sigmas, gains)], sigma_current


def main():
    import argparse

    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--n-sigma", type=float, default=4.0)
    parser.add_argument("device", nargs="+", help="KIND:W:L:GAIN, GAIN = dI/dVt in A/V")
    args = parser.parse_args()
    sigmas, gains = [], []
    for text in args.device:
        kind, w, l, gain = text.split(":")
        sigmas.append(mismatch_sigma(kind, float(w), float(l)))
        gains.append(float(gain))
    shifts, sigma_current = weak_shifts(sigmas, gains, args.n_sigma)
    for index, shift in enumerate(shifts):
        print(f"dvt{index}_mv = {shift * 1e3:.4f}")
    print(f"sigma_i_ua = {sigma_current * 1e6:.4f}")


if __name__ == "__main__":
    main()
