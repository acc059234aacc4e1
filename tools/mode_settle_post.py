#!/usr/bin/env python3
# ============================================================================
# mode_settle_post.py    channel settling after each mode change
# ============================================================================
"""Counts the symbols that the channel needs after each mode change.

Reads mode_settle.txt (ngspice wrdata with wr_singlescale and wr_vecnames)
from SIGNOFF_DIR and build/stim/mode_settle.bits, and prints the figures as
name = value.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from channel_post import InputError, read_plan, read_waveforms, strobe_edges_ns, strobe_of, value_at  # noqa: E402

COLUMNS = {
    "int_p": "v(xdut.int_p)",
    "int_n": "v(xdut.int_n)",
    "out_p": "v(xdut.out_p)",
    "out_n": "v(xdut.out_n)",
    "strobe": "v(strobe)",
    "vdd": "v(vdd)",
}

CORRELATION_BAND = 0.10        # share of the settled correlation
OFFSET_BAND_MV = 0.5
BOUNDARY_LEAD_NS = 0.05        # offset read this long before the symbol ends

# Symbols of each new mode and the symbols that give its settled levels
CHANGES = {
    "lp": {"groups": ("lp", "lp_ref"), "reference": "lp_ref"},
    "fr": {"groups": ("fr",), "reference": "fr_ref"},
}


# ----------------------------------------------------------------------------
# Readings
# ----------------------------------------------------------------------------

def readings(waves, symbols):
    """Signed correlation at each strobe and output offset at each symbol end, in mV."""
    rising, _ = strobe_edges_ns(waves)
    rows = []
    for symbol in symbols:
        strobe_ns = strobe_of(rising, symbol)
        correlation = value_at(waves, "int_p", strobe_ns) - value_at(waves, "int_n", strobe_ns)
        boundary_ns = symbol["end_ns"] - BOUNDARY_LEAD_NS
        offset = value_at(waves, "out_p", boundary_ns) - value_at(waves, "out_n", boundary_ns)
        sign = 1 if symbol["bit"] else -1
        rows.append({**symbol, "correlation_mv": 1e3 * sign * correlation, "offset_mv": 1e3 * offset})
    return rows


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def last_outside(values, inside):
    """1-based position of the last value outside its band, 0 if none."""
    count = 0
    for position, value in enumerate(values, 1):
        if not inside(value):
            count = position
    return count


def settling(rows, mode):
    change = CHANGES[mode]
    reference = [r for r in rows if r["group"] == change["reference"]]
    run = [r for r in rows if r["group"] in change["groups"]]
    if not reference or not run:
        raise InputError(f"the plan has no {change['reference']} or {mode} symbols")
    if any(r["mode"] != mode for r in run):
        raise InputError(f"the {mode} run holds symbols of the other mode")

    # Settled correlation of each polarity, band from their mean
    settled = {}
    for bit in (0, 1):
        values = [r["correlation_mv"] for r in reference if r["bit"] == bit]
        if not values:
            raise InputError(f"the {change['reference']} symbols lack polarity {bit}")
        settled[bit] = float(np.mean(values))
    scale = 0.5 * (settled[0] + settled[1])
    if scale <= 0:
        raise InputError(f"the {change['reference']} symbols do not correlate ({scale:.2f} mV)")
    band = CORRELATION_BAND * scale
    final_offset = float(np.mean([r["offset_mv"] for r in reference]))

    correlation_count = last_outside(run, lambda r: abs(r["correlation_mv"] - settled[r["bit"]]) <= band)
    offset_count = last_outside(run, lambda r: abs(r["offset_mv"] - final_offset) <= OFFSET_BAND_MV)
    result = {
        f"{mode}_settled_corr_mv": scale,
        f"{mode}_first_corr_mv": run[0]["correlation_mv"],
        f"{mode}_final_offset_mv": final_offset,
    }

    # A count at the end of the run has found no settling, so it is left
    # out and its row fails.
    unsettled = []
    for name, count in (("corr", correlation_count), ("offset", offset_count)):
        if count < len(run):
            result[f"{mode}_{name}_settle_symbols"] = count
        else:
            unsettled.append(f"{mode}_{name}_settle_symbols")
    if not unsettled:
        result[f"{mode}_settle_symbols"] = max(correlation_count, offset_count)
    else:
        unsettled.append(f"{mode}_settle_symbols")
    return result, unsettled


def figures(rows):
    """Figures of both changes, and the names left out as unsettled."""
    result, unsettled = {}, []
    for mode in ("lp", "fr"):
        found, missing = settling(rows, mode)
        result.update(found)
        unsettled += missing
    return result, unsettled


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder (default: SIGNOFF_DIR)")
    parser.add_argument("--stim", default="build/stim", help="folder of the symbol plans")
    args = parser.parse_args(argv)
    try:
        waves = read_waveforms(Path(args.dir) / "mode_settle.txt", COLUMNS)
        symbols = read_plan(Path(args.stim) / "mode_settle.bits")
        rows = readings(waves, symbols)
        result, unsettled = figures(rows)
    except InputError as error:
        print(f"mode_settle: {error}", file=sys.stderr)
        return 1
    for r in rows:
        print(f"symbol {r['index']:3d} {r['mode']} {r['group']:7s} bit {r['bit']} "
              f"correlation {r['correlation_mv']:8.2f} mV offset {r['offset_mv']:8.3f} mV")
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    for name in unsettled:
        print(f"{name}: not settled by the last symbol of the run, no figure")
    return 0


if __name__ == "__main__":
    sys.exit(main())
