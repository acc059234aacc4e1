#!/usr/bin/env python3
# ============================================================================
# channel_post.py        decisions, droop and differential of a channel run
# ============================================================================
"""Scores the decisions of a channel or ripple run against its symbol plan.

Reads BENCH.txt (ngspice wrdata with wr_singlescale and wr_vecnames) from
SIGNOFF_DIR and build/stim/PLAN.bits, and prints the figures as name = value.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

# Waveform columns written by the benches
COLUMNS = {
    "int_p": "v(xdut.int_p)",
    "int_n": "v(xdut.int_n)",
    "vpre": "v(xdut.vpre)",
    "strobe": "v(strobe)",
    "dec": "v(dec)",
    "vdd": "v(vdd)",
    "arm_p": "v(xdut.xlatch.out_p)",
    "arm_n": "v(xdut.xlatch.out_n)",
}

DECISION_DELAY_NS = 0.8        # after the end of the strobe phase
STROBE_SEARCH_NS = 1.0         # allowed distance of a strobe edge from plan
SPLIT_LEAD_NS = 0.05           # StrongARM read this long before strobe falls
VALID_FRACTION = 0.2           # dec and StrongARM outputs within this share of a rail


class InputError(Exception):
    pass


def read_wrdata(path, names, scales=("time",)):
    """Scale and named columns of an ngspice wrdata file written with
    wr_singlescale and wr_vecnames. scales lists the names that the first
    column may have, or is None for any."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"waveform file {path} is missing")
    with path.open() as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise InputError(f"waveform file {path} is garbled: {error}") from None
    if len(header) < 2 or (scales is not None and header[0] not in scales):
        raise InputError(f"waveform file {path} has no wr_vecnames header")
    if data.size == 0 or data.shape[1] != len(header):
        raise InputError(f"waveform file {path} has {data.shape[1] if data.size else 0} "
                         f"columns for a header of {len(header)}")
    columns = {}
    for name in names:
        if name not in header:
            raise InputError(f"waveform file {path} lacks {name}")
        columns[name] = data[:, header.index(name)]
    return data[:, 0], columns


def read_waveforms(path, columns=None):
    columns = COLUMNS if columns is None else columns
    time, found = read_wrdata(path, columns.values())
    if np.any(np.diff(time) < 0):
        raise InputError(f"waveform file {path} has time running backwards")
    waves = {"time": time}
    waves.update((key, found[name]) for key, name in columns.items())
    return waves


def read_plan(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"symbol plan {path} is missing")
    symbols = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 9 or fields[1] not in ("fr", "lp") or fields[6] not in ("0", "1"):
            raise InputError(f"symbol plan {path} line {number} is garbled")
        try:
            symbols.append({
                "index": int(fields[0]), "mode": fields[1],
                "strobe_ns": float(fields[4]), "end_ns": float(fields[5]),
                "bit": int(fields[6]), "group": fields[7], "shift_ns": float(fields[8]),
            })
        except ValueError:
            raise InputError(f"symbol plan {path} line {number} is garbled") from None
    if not symbols:
        raise InputError(f"symbol plan {path} holds no symbol")
    return symbols


def value_at(waves, key, time_ns):
    time = waves["time"]
    if time_ns * 1e-9 < time[0] or time_ns * 1e-9 > time[-1]:
        raise InputError(f"the run ends before {time_ns:.1f} ns")
    return float(np.interp(time_ns * 1e-9, time, waves[key]))


def strobe_edges_ns(waves):
    high = waves["strobe"] > 0.5 * waves["vdd"]
    rising = np.nonzero(~high[:-1] & high[1:])[0] + 1
    falling = np.nonzero(high[:-1] & ~high[1:])[0] + 1
    return waves["time"][rising] * 1e9, waves["time"][falling] * 1e9


def strobe_of(rising, symbol):
    """Time in ns of the rising strobe edge that belongs to a symbol."""
    near = rising[np.abs(rising - symbol["strobe_ns"]) <= STROBE_SEARCH_NS]
    if near.size == 0:
        raise InputError(f"symbol {symbol['index']} has no strobe near {symbol['strobe_ns']:.2f} ns")
    return float(near[0])


def level(value, supply):
    """1 or 0 within VALID_FRACTION of a rail, None between."""
    if value > (1 - VALID_FRACTION) * supply:
        return 1
    if value < VALID_FRACTION * supply:
        return 0
    return None


def arm_decision(waves, time_ns):
    """The StrongARM's decision at time_ns, or None unless its outputs have split.

    The in_p side wins when int_p is above int_n: out_n falls and out_p
    stays at vdd.
    """
    supply = value_at(waves, "vdd", time_ns)
    high = level(value_at(waves, "arm_p", time_ns), supply)
    low = level(value_at(waves, "arm_n", time_ns), supply)
    if high is None or low is None or high == low:
        return None
    return high


def score(waves, symbols):
    rising, falling = strobe_edges_ns(waves)
    rows = []
    for symbol in symbols:
        near = rising[np.abs(rising - symbol["strobe_ns"]) <= STROBE_SEARCH_NS]
        strobed = near.size > 0
        strobe_ns = near[0] if strobed else symbol["strobe_ns"]
        ends = falling[falling > strobe_ns]
        strobed = strobed and ends.size > 0

        # The SR latch holds the previous decision, so a symbol counts only
        # when the StrongARM outputs have split before the strobe phase ends.
        arm = arm_decision(waves, ends[0] - SPLIT_LEAD_NS) if strobed else None
        diff = value_at(waves, "int_p", strobe_ns) - value_at(waves, "int_n", strobe_ns)
        common = 0.5 * (value_at(waves, "int_p", strobe_ns) + value_at(waves, "int_n", strobe_ns))
        droop = value_at(waves, "vpre", strobe_ns) - common
        sample_ns = symbol["end_ns"] + DECISION_DELAY_NS
        held = level(value_at(waves, "dec", sample_ns), value_at(waves, "vdd", sample_ns))
        decision = held if arm is not None and held == arm else None
        sign = 1 if symbol["bit"] else -1
        rows.append({
            **symbol,
            "strobed": strobed,
            "split": arm is not None,
            "decision": decision,
            "correct": strobed and decision == symbol["bit"],
            "signed_diff_mv": 1e3 * sign * diff,
            "droop_v": droop,
        })
    return rows


def figures(rows):
    counted = [r for r in rows if r["group"] in ("fr", "lp")]
    result = {
        "errors": sum(not r["correct"] for r in counted),
        "fr_errors": sum(not r["correct"] for r in rows if r["group"] == "fr"),
    }
    returned = [r for r in rows if r["group"] == "return"]
    if returned:
        result["return_errors"] = sum(not r["correct"] for r in returned)
    for mode in ("fr", "lp"):
        group = [r for r in rows if r["group"] == mode]
        if group:
            result[f"{mode}_droop_v"] = max(r["droop_v"] for r in group)
            result[f"{mode}_min_diff_mv"] = min(r["signed_diff_mv"] for r in group)
    result.update(first_symbols(rows))
    return result


def first_symbols(rows):
    """Signed differential of the first symbol after reset, and the smallest
    of the first symbols after each change into each mode."""
    result = {"reset_first_diff_mv": rows[0]["signed_diff_mv"]}
    for previous, row in zip(rows, rows[1:]):
        if row["mode"] != previous["mode"]:
            name = f"{row['mode']}_first_diff_mv"
            result[name] = min(result.get(name, math.inf), row["signed_diff_mv"])
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help="bench name; its run wrote BENCH.txt")
    parser.add_argument("--plan", default="channel", help="symbol plan in build/stim")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder (default: SIGNOFF_DIR)")
    parser.add_argument("--stim", default="build/stim", help="folder of the symbol plans")
    args = parser.parse_args(argv)
    try:
        waves = read_waveforms(Path(args.dir) / f"{args.bench}.txt")
        symbols = read_plan(Path(args.stim) / f"{args.plan}.bits")
        rows = score(waves, symbols)
    except InputError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for r in rows:
        shown = "x" if r["decision"] is None else r["decision"]
        print(f"symbol {r['index']:3d} {r['mode']} {r['group']:7s} bit {r['bit']} dec {shown} "
              f"diff {r['signed_diff_mv']:8.2f} mV droop {r['droop_v']:.3f} V"
              f"{'' if r['strobed'] else ' no strobe'}"
              f"{'' if r['split'] or not r['strobed'] else ' no split'}")
    for name, value in figures(rows).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
