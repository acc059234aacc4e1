#!/usr/bin/env python3
# ============================================================================
# reset_hold_post.py     channel symbols after a reset held from power-up
# ============================================================================
"""Scores the valid symbols after a reset released from power-up against the
same symbols with the supply up from the operating point.

Reads reset_hold.txt and reset_hold_settled.txt (ngspice wrdata with
wr_singlescale and wr_vecnames) from SIGNOFF_DIR and build/stim/reset_hold.bits,
and prints the figures as name = value. With --grid, reads the post logs of a
sweep of thold instead and prints the shortest hold of each corner.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from channel_post import COLUMNS, InputError, read_plan, read_waveforms, score  # noqa: E402
from stimulus import CLOCK_NS  # noqa: E402

HOLD_COLUMNS = {**COLUMNS, "rst_n": "v(rst_n)"}

CORRELATION_BAND = 0.10        # share of each symbol's settled correlation
RAMP_END_V = 1e-3              # supply this close to its final level
ALIGN_NS = 0.01                # allowed miss of a whole clock period
VALID_GROUP = "valid"


# ----------------------------------------------------------------------------
# Release and ramp
# ----------------------------------------------------------------------------

def rising_ns(waves, key, threshold):
    """Time in ns of the first rising crossing of threshold, interpolated."""
    time, value = waves["time"], waves[key]
    if value[0] >= threshold:
        raise InputError(f"{key} starts above {threshold:.3f} V")
    above = np.nonzero(value >= threshold)[0]
    if above.size == 0:
        raise InputError(f"{key} never rises through {threshold:.3f} V")
    i = above[0]
    fraction = (threshold - value[i - 1]) / (value[i] - value[i - 1])
    return 1e9 * (time[i - 1] + fraction * (time[i] - time[i - 1]))


def release_ns(waves):
    return rising_ns(waves, "rst_n", 0.5 * waves["vdd"][-1])


def ramp_end_ns(waves):
    """First time at which the supply is within RAMP_END_V of its last level."""
    final = waves["vdd"][-1]
    if final <= 0:
        raise InputError("the supply never comes up")
    inside = np.nonzero(waves["vdd"] >= final - RAMP_END_V)[0]
    return 1e9 * waves["time"][inside[0]]


def delay_ns(waves, settled):
    """Whole clock periods between the release of a run and of its reference."""
    delay = release_ns(waves) - release_ns(settled)
    periods = round(delay / CLOCK_NS)
    if periods < 0 or abs(delay - periods * CLOCK_NS) > ALIGN_NS:
        raise InputError(f"the release lies {delay:.3f} ns after the reference's, "
                         f"not a whole number of {CLOCK_NS:g} ns periods")
    return periods * CLOCK_NS


def delayed(symbols, delay):
    return [{**s, "strobe_ns": s["strobe_ns"] + delay, "end_ns": s["end_ns"] + delay}
            for s in symbols]


# ----------------------------------------------------------------------------
# Scoring
# ----------------------------------------------------------------------------

def readings(waves, settled, symbols):
    """Each symbol's decision and signed correlation, after the release and
    in the reference."""
    if not any(s["group"] == VALID_GROUP for s in symbols):
        raise InputError(f"the plan has no {VALID_GROUP} symbols")
    delay = delay_ns(waves, settled)
    held = score(waves, delayed(symbols, delay))
    reference = score(settled, symbols)
    rows = []
    for after, before in zip(held, reference):
        rows.append({
            **after,
            "correlation_mv": after["signed_diff_mv"],
            "settled_mv": before["signed_diff_mv"],
            "settled_correct": before["correct"],
        })
    return rows, delay


def figures(rows):
    valid = [r for r in rows if r["group"] == VALID_GROUP]
    if not valid:
        raise InputError(f"no {VALID_GROUP} symbols to score")
    for r in valid:
        if r["settled_mv"] <= 0:
            raise InputError(f"symbol {r['index']} does not correlate in the reference "
                             f"({r['settled_mv']:.2f} mV)")
    deviation = [abs(r["correlation_mv"] / r["settled_mv"] - 1) for r in valid]
    worst = valid[int(np.argmax(deviation))]
    return {
        "wrong_decisions": sum(not r["correct"] for r in valid),
        "unsettled_symbols": sum(d > CORRELATION_BAND for d in deviation),
        "settled_wrong_decisions": sum(not r["settled_correct"] for r in valid),
        "worst_symbol": worst["index"],
        "worst_corr_mv": worst["correlation_mv"],
        "worst_settled_mv": worst["settled_mv"],
        "worst_ratio": worst["correlation_mv"] / worst["settled_mv"],
    }


# ----------------------------------------------------------------------------
# Sweep of thold
# ----------------------------------------------------------------------------

def hold_ns(text):
    """A thold value such as 0.1u, 300n or 2e-6 in ns."""
    scales = {"u": 1e3, "n": 1.0, "p": 1e-3}
    try:
        if text[-1:] in scales:
            return float(text[:-1]) * scales[text[-1]]
        return float(text) * 1e9
    except ValueError:
        raise InputError(f"thold {text!r} is no time") from None


def read_figures(path):
    """name = value lines of a post log."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"post log {path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if not equals or " " in name.strip():
            continue
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise InputError(f"post log {path} has a garbled figure: {line}") from None
    return figures


def read_grid(runs):
    """Figures of each corner and hold, {corner: {hold_ns: {name: value}}},
    from the folders CORNER_thold_VALUE of one or more signoff sim runs."""
    grid = {}
    for run in runs:
        folders = sorted(Path(run).glob("spec/reset_hold/*_thold_*"))
        if not folders:
            raise InputError(f"{run} holds no reset_hold run with thold")
        for folder in folders:
            corner, _, hold = folder.name.partition("_thold_")
            points = grid.setdefault(corner, {})
            if hold_ns(hold) in points:
                raise InputError(f"{corner} at thold {hold} is in more than one run")
            points[hold_ns(hold)] = read_figures(folder / "post.log")
    return grid


def shortest_hold(points):
    """The first hold from which every later hold has no unsettled symbol
    and no wrong decision, or None. A hold without its figures fails."""
    found = None
    for hold in sorted(points):
        figures = points[hold]
        for name in ("unsettled_symbols", "wrong_decisions"):
            if name not in figures:
                raise InputError(f"thold {hold:g} ns has no {name}")
        if figures["unsettled_symbols"] > 0 or figures["wrong_decisions"] > 0:
            found = None
        elif found is None:
            found = hold
    return found


GRID_COLUMNS = {
    "release_after_ramp_ns": "{:10.1f}",
    "wrong_decisions": "{:6g}",
    "unsettled_symbols": "{:10g}",
    "worst_symbol": "{:6g}",
    "worst_corr_mv": "{:9.2f}",
    "worst_settled_mv": "{:9.2f}",
    "worst_ratio": "{:7.3f}",
}


def grid_report(grid):
    lines = []
    for corner, points in grid.items():
        lines.append(f"{corner}: thold_ns release_ns  wrong unsettled worst  corr_mv settled_mv ratio")
        for hold in sorted(points):
            cells = [form.format(points[hold].get(name, float("nan")))
                     for name, form in GRID_COLUMNS.items()]
            lines.append(f"{corner}: {hold:8g} " + " ".join(cells))
    results = {}
    for corner, points in grid.items():
        hold = shortest_hold(points)
        if hold is None or hold == max(points):
            # a hold at the last grid point has not shown that it stays settled
            lines.append(f"{corner}_hold_ns: not settled within the grid, no figure")
        else:
            results[f"{corner}_hold_ns"] = hold
    return lines, results


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder (default: SIGNOFF_DIR)")
    parser.add_argument("--stim", default="build/stim", help="folder of the symbol plans")
    parser.add_argument("--grid", type=Path, nargs="+",
                        help="signoff sim outputs of a sweep of thold")
    args = parser.parse_args(argv)

    if args.grid is not None:
        try:
            grid = read_grid(args.grid)
            lines, results = grid_report(grid)
        except InputError as error:
            print(f"reset_hold: {error}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        for name, value in results.items():
            print(f"{name} = {value:g}")
        # a corner without a figure has not shown its hold
        return 0 if len(results) == len(grid) else 1

    try:
        waves = read_waveforms(Path(args.dir) / "reset_hold.txt", HOLD_COLUMNS)
        settled = read_waveforms(Path(args.dir) / "reset_hold_settled.txt", HOLD_COLUMNS)
        symbols = read_plan(Path(args.stim) / "reset_hold.bits")
        rows, delay = readings(waves, settled, symbols)
        result = figures(rows)
        release = release_ns(waves) - ramp_end_ns(waves)
    except InputError as error:
        print(f"reset_hold: {error}", file=sys.stderr)
        return 1
    for r in rows:
        shown = "x" if r["decision"] is None else r["decision"]
        print(f"symbol {r['index']:3d} {r['group']:6s} bit {r['bit']} dec {shown} "
              f"correlation {r['correlation_mv']:8.2f} mV settled {r['settled_mv']:8.2f} mV")
    print(f"release_after_ramp_ns = {release:.6g}")
    print(f"plan_delay_ns = {delay:g}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
