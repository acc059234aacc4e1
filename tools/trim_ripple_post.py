#!/usr/bin/env python3
# ============================================================================
# trim_ripple_post.py    trim charge moved by supply ripple
# ============================================================================
"""Compares the trim offset on a rippled supply with the flat one.

Reads trim_ripple.txt (ngspice wrdata with wr_singlescale and wr_vecnames)
from SIGNOFF_DIR and build/stim/trim_ripple.bits, and prints the figures as
name = value, in received-equivalent mV.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from channel_post import STROBE_SEARCH_NS, InputError, read_plan, read_waveforms, strobe_edges_ns, value_at

COLUMNS = {
    "flat_p": "v(xdut.int_p)",
    "flat_n": "v(xdut.int_n)",
    "ripple_p": "v(r_int_p)",
    "ripple_n": "v(r_int_n)",
    "strobe": "v(strobe)",
    "vdd": "v(vdd)",
}

RECEIVED_MV = 20.0
MODES = ("fr", "lp")
CODES = ("pos", "neg")
MIN_SIGNAL_MV = 1.0            # below this the received gain is not usable


def differentials(waves, symbols):
    """Flat and rippled int_p - int_n in mV at each symbol's strobe edge."""
    rising, _ = strobe_edges_ns(waves)
    rows = []
    for symbol in symbols:
        near = rising[np.abs(rising - symbol["strobe_ns"]) <= STROBE_SEARCH_NS]
        if near.size == 0:
            raise InputError(f"symbol {symbol['index']} has no strobe")
        rows.append({
            **symbol,
            "flat_mv": 1e3 * (value_at(waves, "flat_p", near[0]) - value_at(waves, "flat_n", near[0])),
            "ripple_mv": 1e3 * (value_at(waves, "ripple_p", near[0]) - value_at(waves, "ripple_n", near[0])),
        })
    return rows


def figures(rows):
    """Each code group holds a symbol of each polarity on the flat channel,
    so half their sum is the trim offset and half their difference the
    signal of a 20 mV pulse."""
    result = {}
    worst = None
    for mode in MODES:
        groups = {}
        for code in CODES:
            members = [r for r in rows if r["group"] == f"{mode}_{code}"]
            ones = [r for r in members if r["bit"] == 1]
            zeros = [r for r in members if r["bit"] == 0]
            if len(ones) != 1 or len(zeros) != 1:
                raise InputError(f"group {mode}_{code} needs one symbol of each polarity")
            groups[code] = (ones[0], zeros[0])
        signal = np.mean([0.5 * (one["flat_mv"] - zero["flat_mv"]) for one, zero in groups.values()])
        if signal < MIN_SIGNAL_MV:
            raise InputError(f"{mode} signal of {signal:.3f} mV is too small to scale by")
        moved = []
        for code, (one, zero) in groups.items():
            offset = 0.5 * (one["flat_mv"] + zero["flat_mv"])
            result[f"{mode}_{code}_offset_mv"] = offset * RECEIVED_MV / signal
            moved += [(r["ripple_mv"] - offset) * RECEIVED_MV / signal for r in (one, zero)]
        result[f"{mode}_signal_mv"] = signal
        result[f"{mode}_moved_mv"] = max(abs(m) for m in moved)
        worst = result[f"{mode}_moved_mv"] if worst is None else max(worst, result[f"{mode}_moved_mv"])
    result["moved_mv"] = worst
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder (default: SIGNOFF_DIR)")
    parser.add_argument("--stim", default="build/stim", help="folder of the symbol plans")
    args = parser.parse_args(argv)
    try:
        waves = read_waveforms(Path(args.dir) / "trim_ripple.txt", COLUMNS)
        rows = differentials(waves, read_plan(Path(args.stim) / "trim_ripple.bits"))
        result = figures(rows)
    except InputError as error:
        print(f"trim_ripple: {error}", file=sys.stderr)
        return 1
    for r in rows:
        print(f"symbol {r['index']:3d} {r['mode']} {r['group']:7s} bit {r['bit']} "
              f"flat {r['flat_mv']:8.2f} mV ripple {r['ripple_mv']:8.2f} mV")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
