#!/usr/bin/env python3
# ============================================================================
# trim_ripple_post.py    trim charge moved by supply ripple
# ============================================================================
"""Compares the trim offset of a channel on a rippled supply with an equal
channel on the flat one.

Reads trim_ripple.txt (ngspice wrdata with wr_singlescale and wr_vecnames)
from SIGNOFF_DIR and build/stim/trim_ripple.bits, and prints the figures as
name = value, in received-equivalent mV.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from channel_post import InputError, read_plan, read_waveforms, strobe_edges_ns, strobe_of, value_at

COLUMNS = {
    "flat_p": "v(xdut.int_p)",
    "flat_n": "v(xdut.int_n)",
    "ripple_p": "v(xrip.int_p)",
    "ripple_n": "v(xrip.int_n)",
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
        strobe_ns = strobe_of(rising, symbol)
        rows.append({
            **symbol,
            "flat_mv": 1e3 * (value_at(waves, "flat_p", strobe_ns) - value_at(waves, "flat_n", strobe_ns)),
            "ripple_mv": 1e3 * (value_at(waves, "ripple_p", strobe_ns) - value_at(waves, "ripple_n", strobe_ns)),
        })
    return rows


def figures(rows):
    """The gain group of each mode holds a 20 mV pulse of each polarity at
    code 0, so half their difference on the flat channel is the signal that
    scales the rest. The code groups carry no pulse, and the two channels
    differ there only by the charge that the ripple moved."""
    result = {}
    for mode in MODES:
        gain = [r for r in rows if r["group"] == f"{mode}_gain"]
        ones = [r for r in gain if r["bit"] == 1]
        zeros = [r for r in gain if r["bit"] == 0]
        if len(ones) != 1 or len(zeros) != 1:
            raise InputError(f"group {mode}_gain needs one symbol of each polarity")
        signal = 0.5 * (ones[0]["flat_mv"] - zeros[0]["flat_mv"])
        if signal < MIN_SIGNAL_MV:
            raise InputError(f"{mode} signal of {signal:.3f} mV is too small to scale by")
        result[f"{mode}_signal_mv"] = signal
        moved = []
        for code in CODES:
            members = [r for r in rows if r["group"] == f"{mode}_{code}"]
            if not members:
                raise InputError(f"group {mode}_{code} is missing")
            scale = RECEIVED_MV / signal
            result[f"{mode}_{code}_offset_mv"] = np.mean([r["flat_mv"] for r in members]) * scale
            moved += [(r["ripple_mv"] - r["flat_mv"]) * scale for r in members]
        result[f"{mode}_moved_mv"] = max(abs(m) for m in moved)
    result["moved_mv"] = max(result[f"{mode}_moved_mv"] for mode in MODES)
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
