#!/usr/bin/env python3
# ============================================================================
# shift_post.py          correlation over template shifts against ideal
# ============================================================================
"""Normalised correlation of a shift run against the windowed template product.

Each shift is run with both received polarities; the half difference of the
integrator differentials cancels offset. Prints max_deviation and the table.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

import channel_post
from stimulus import pulse

WINDOW_SIGMA = 3.0              # integrate window, +-3 sigma
SIGMA_NS = 1.0                  # full-rate template width


def ideal(shift_ns, points=6001):
    """Window integral of the template times itself shifted, normalised."""
    t = np.linspace(-WINDOW_SIGMA, WINDOW_SIGMA, points)
    s = shift_ns / SIGMA_NS
    return np.trapezoid(pulse(t) * pulse(t - s), t) / np.trapezoid(pulse(t) ** 2, t)


def measured(rows):
    """Offset-free correlation per shift from signed differentials."""
    by_shift = {}
    for row in rows:
        if row["group"] != "shift":
            continue
        by_shift.setdefault(row["shift_ns"], []).append(row)
    result = {}
    for shift, pair in sorted(by_shift.items()):
        bits = sorted(r["bit"] for r in pair)
        if bits != [0, 1]:
            raise channel_post.InputError(f"shift {shift} ns lacks one of its two polarities")
        result[shift] = 0.5 * sum(r["signed_diff_mv"] for r in pair)
    if 0.0 not in result or result[0.0] == 0:
        raise channel_post.InputError("no usable zero-shift run to normalise by")
    return result


def deviation(correlation):
    peak = correlation[0.0]
    table = [(shift, value / peak, ideal(shift)) for shift, value in correlation.items()]
    worst = max(abs(norm - reference) for _, norm, reference in table)
    return worst, table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--stim", default="build/stim")
    args = parser.parse_args(argv)
    try:
        waves = channel_post.read_waveforms(Path(args.dir) / "shift.txt")
        symbols = channel_post.read_plan(Path(args.stim) / "shift.bits")
        worst, table = deviation(measured(channel_post.score(waves, symbols)))
    except channel_post.InputError as error:
        print(f"shift: {error}", file=sys.stderr)
        return 1
    for shift, norm, reference in table:
        print(f"shift {shift:5.1f} ns measured {norm:7.3f} ideal {reference:7.3f}")
    print(f"max_deviation = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
