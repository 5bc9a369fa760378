#!/usr/bin/env python3
# ==============================================================================
# shuffled_levels.py  input table of the shuffled-levels bench
# ==============================================================================
"""Writes benches/shuffled_levels.spice: 64 levels in a seeded order."""
import argparse
from pathlib import Path

import numpy as np

from measure import CODES, LSB

SEED   = 20
FIRST  = 8          # period of the first level
PERIOD = 5e-9
STEP   = 0.1e-9     # after the clock rise; the edge takes as long again


def levels():
    """Two levels a code, a quarter LSB from either threshold."""
    codes = np.arange(CODES) - CODES // 2
    return np.sort(np.concatenate(((codes + 0.25) * LSB, (codes + 0.75) * LSB)))


def order(seed=SEED):
    return np.random.default_rng(seed).permutation(2 * CODES)


def table(seed=SEED):
    """(time, differential) corners of the input, held from t = 0."""
    values = levels()[order(seed)]
    points = [(0.0, values[-1])]
    for index, value in enumerate(values):
        start = (FIRST + index) * PERIOD + STEP
        points.append((start, points[-1][1]))
        points.append((start + STEP, value))
    return points


def deck_text(seed=SEED):
    values = levels()[order(seed)]
    steps = np.abs(np.diff(np.concatenate(([values[-1]], values)))) / LSB
    lines = [
        "* " + "=" * 78,
        "* shuffled_levels.spice  input of the shuffled-levels bench (generated)",
        "* " + "=" * 78,
        f"* Written by scripts/shuffled_levels.py (seed {seed}); edit the script, not",
        "* this file. Each side carries half the differential level around vdd/2.",
        f"* Steps between samples: {steps.min():.1f} to {steps.max():.1f} LSB, median "
        f"{np.median(steps):.1f} LSB; {int(np.sum(steps >= 4))} of {steps.size} move 4 LSB or more.",
    ]
    for side, sign in (("p", 1), ("n", -1)):
        lines.append(f"vlevel_{side} level_{side} common_{side} pwl(")
        pairs = [f"{time * 1e9:.1f}n {sign * value / 2:.6f}" for time, value in table(seed)]
        for start in range(0, len(pairs), 4):
            lines.append("+ " + "  ".join(pairs[start:start + 4]))
        lines.append("+ )")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", default="benches/shuffled_levels.spice")
    parser.add_argument("--seed", type=int, default=SEED)
    arguments = parser.parse_args()
    Path(arguments.output).write_text(deck_text(arguments.seed))


if __name__ == "__main__":
    main()
