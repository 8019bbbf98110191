#!/usr/bin/env python3
"""Writes the synthetic BTI defect ensemble tests/cases/ens_nbti.csv (see doc/ageing_ensemble.md)."""

import argparse
import math
import random
import sys

TAU0_S = 1e-13
TOX_NM = {"nmos": 2.2404, "pmos": 1.9704}   # kits/ihp-sg13g2.toml

# per kind: count, trap level mean and spread (eV), mean shift per charged defect (mV)
KINDS = [
    ("pmos", 400, 0.45, 0.30, 0.25),
    ("nmos", 400, 0.80, 0.30, 0.10),
]
DEPTH_FRACTION = (0.05, 0.90)       # of t_ox
TRAP_LEVEL_LIMITS = (0.10, 1.40)    # eV
RELAXATION_EV = (2.5, 6.0)
CURVATURE_SPREAD = 0.08             # of ln R
CURVATURE_LIMITS = (0.80, 1.25)
CHECKED_BIAS_V = 2.0


def intersects(depth, tox, level, relaxation, ratio, u):
    delta = level - depth / tox * u
    return 1 + (ratio * ratio - 1) * (1 + delta / relaxation) >= 0


def defects(rng):
    number = 0
    for kind, count, level_mean, level_spread, shift_mean in KINDS:
        tox = TOX_NM[kind]
        for _ in range(count):
            number += 1
            depth = rng.uniform(*DEPTH_FRACTION) * tox
            while True:
                level = rng.gauss(level_mean, level_spread)
                if TRAP_LEVEL_LIMITS[0] <= level <= TRAP_LEVEL_LIMITS[1]:
                    break
            relaxation = rng.uniform(*RELAXATION_EV)
            ratio = min(max(math.exp(rng.gauss(0, CURVATURE_SPREAD)), CURVATURE_LIMITS[0]), CURVATURE_LIMITS[1])
            shift = rng.expovariate(1 / shift_mean)

            # the engine refuses a barrier without a real root, so every row must have one across the tables
            for u in (-CHECKED_BIAS_V, CHECKED_BIAS_V):
                if not intersects(depth, tox, level, relaxation, ratio, u):
                    sys.exit(f"defect {number}: no barrier at u = {u} V")
            yield number, kind, depth, level, relaxation, ratio, shift


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, default=13)
    parser.add_argument("--out", default="tests/cases/ens_nbti.csv")
    args = parser.parse_args()

    rng = random.Random(args.seed)
    with open(args.out, "w") as out:
        out.write(f"# written by tools/make_ensemble.py --seed {args.seed}; synthetic, not a calibration of SG13G2\n")
        out.write(f"# tau0_s = {TAU0_S:g}\n")
        out.write("id,device,depth_nm,trap_level_ev,relaxation_ev,curvature_ratio,shift_mv\n")
        for number, kind, depth, level, relaxation, ratio, shift in defects(rng):
            out.write(f"{number},{kind},{depth:.4f},{level:.4f},{relaxation:.4f},{ratio:.4f},{shift:.4f}\n")


if __name__ == "__main__":
    main()
