#!/usr/bin/env python3
# ============================================================================
# stimulus.py            symbol plans and pulse sources for benches
# ============================================================================
"""Writes the clock, reset, mode and pulse sources of a channel bench.

The generated include holds ngspice source lines; the .bits file lists each
symbol with its mode, window and expected decision for tools/channel_post.py.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Sequencer timing
CLOCK_NS = 2.0
FIRST_EDGE_NS = 0.5
RESET_RELEASE_NS = 5.1
FIRST_SYMBOL_NS = 6.5          # first clock edge after the reset release
BRIDGE_DELAY_NS = 0.06         # adc bridge, d_cosim and dac bridge edge
MODE_LEAD_NS = 5.05            # mode pin change ahead of the boundary

PHASES = {
    "fr": {"reset": 1, "integ": 3, "strobe": 1, "sigma_ns": 1.0},
    "lp": {"reset": 4, "integ": 12, "strobe": 4, "sigma_ns": 4.0},
}

TEMPLATE_MV = 200.0
RECEIVED_MV = 20.0


@dataclass
class Symbol:
    index: int
    mode: str
    start_ns: float
    centre_ns: float
    strobe_ns: float
    end_ns: float
    bit: int
    group: str
    shift_ns: float = 0.0


def symbol_ns(mode):
    phase = PHASES[mode]
    return CLOCK_NS * (phase["reset"] + phase["integ"] + phase["strobe"])


def prbs7(count, state=0x5A):
    """PRBS7 (x^7 + x^6 + 1), one bit a symbol."""
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def plan(segments, bits=None, shifts=None):
    """Symbols for a list of (mode, count, group) segments, PRBS7 bits by
    default, and optional template shifts in ns."""
    total = sum(count for _, count, _ in segments)
    bits = prbs7(total) if bits is None else bits
    shifts = [0.0] * total if shifts is None else shifts
    symbols = []
    start = FIRST_SYMBOL_NS
    index = 0
    for mode, count, group in segments:
        phase = PHASES[mode]
        for _ in range(count):
            reset_ns = CLOCK_NS * phase["reset"]
            integ_ns = CLOCK_NS * phase["integ"]
            symbols.append(Symbol(
                index=index,
                mode=mode,
                start_ns=start,
                centre_ns=start + reset_ns + integ_ns / 2 + BRIDGE_DELAY_NS,
                strobe_ns=start + reset_ns + integ_ns + BRIDGE_DELAY_NS,
                end_ns=start + symbol_ns(mode),
                bit=bits[index],
                group=group,
                shift_ns=shifts[index],
            ))
            start += symbol_ns(mode)
            index += 1
    return symbols


def mode_edges(symbols):
    """Times at which the mode pin changes, ahead of each mode boundary."""
    edges = []
    for previous, current in zip(symbols, symbols[1:]):
        if current.mode != previous.mode:
            edges.append((current.start_ns - MODE_LEAD_NS, current.mode))
    return edges


def pulse(x):
    """Eighth derivative of a Gaussian, normalised to 1 at its centre."""
    x2 = x * x
    return (((x2 - 28) * x2 + 210) * x2 * x2 - 420 * x2 + 105) / 105 * np.exp(-x2 / 2)


def pulse_function():
    # the same pulse for ngspice B-sources
    return (".func dhp_pulse(x) = (((x*x-28)*x*x+210)*x*x*x*x-420*x*x+105)"
            "/105*exp(-x*x/2)")


def segment_terms(symbols):
    """Yields (mode, first start, period, centre offset, end) per run of one mode."""
    runs = []
    for symbol in symbols:
        if runs and runs[-1][0] == symbol.mode:
            runs[-1][1].append(symbol)
        else:
            runs.append((symbol.mode, [symbol]))
    for mode, members in runs:
        first = members[0]
        yield (mode, first.start_ns, symbol_ns(mode),
               first.centre_ns - first.start_ns, members[-1].end_ns)


def pulse_expression(symbols, now="time"):
    terms = []
    for mode, start, period, offset, end in segment_terms(symbols):
        sigma = PHASES[mode]["sigma_ns"]
        phase = f"({now}-{start}n-{period}n*floor(({now}-{start}n)/{period}n)-{offset:.3f}n)"
        terms.append(f"(({now}>={start}n)&&({now}<{end}n) ? dhp_pulse({phase}/{sigma}n) : 0)")
    return " + ".join(terms)


def shifted_template_expression(symbols, now="time"):
    """Template half with each symbol's pulse moved by its shift. Whole
    pulses are summed, because a pulse cut at a symbol edge has a DC part
    that the coupling capacitors would carry into the next window."""
    terms = []
    for symbol in symbols:
        sigma = PHASES[symbol.mode]["sigma_ns"]
        centre = symbol.centre_ns + symbol.shift_ns
        terms.append(f"(abs({now}-{centre:.3f}n)<{8 * sigma:g}n ? "
                     f"dhp_pulse(({now}-{centre:.3f}n)/{sigma}n) : 0)")
    return " + ".join(terms)


def step_pwl(symbols, level, edge_ns=0.1):
    """Steps at symbol boundaries, where every pulse is at its far tail."""
    points = []
    for symbol in symbols:
        points.append(f"{symbol.start_ns + edge_ns:.3f}n {level(symbol):g}")
        points.append(f"{symbol.end_ns:.3f}n {level(symbol):g}")
    return "0 " + points[0].split()[1] + " " + " ".join(points)


def signed_bit(symbol):
    return 1 if symbol.bit else -1


def include_text(symbols, received_mv=RECEIVED_MV, controlled=False, polarity=signed_bit,
                 release_after=None):
    """Source lines; a controlled plan takes its mode pin and received
    amplitude (node amp, volts) from the bench's search controller.

    With release_after, the name of a deck parameter, every source but the
    clock waits by plan_delay, whole clock periods that put the reset
    release at or after that time.
    """
    stop = symbols[-1].end_ns + 1.0
    now, delay = "time", ""
    lines = ["* Generated by tools/stimulus.py; do not edit.", pulse_function(), ""]
    if release_after is not None:
        now, delay = "(time-{plan_delay})", " td={plan_delay}"
        lines += [
            f"* whole clock periods to the first release at or after {release_after}",
            f".param plan_delay={{{CLOCK_NS:g}n*max(0, "
            f"ceil(({release_after}-{RESET_RELEASE_NS}n)/{CLOCK_NS:g}n))}}",
            "",
        ]

    def at(time_ns, digits=3):
        text = f"{time_ns:.{digits}f}n"
        return text if release_after is None else f"{{{text}+plan_delay}}"

    lines += [
        "* clock, reset and mode pins of the sequencer",
        f"vclk clk 0 pulse(0 {{vdd}} {FIRST_EDGE_NS}n 50p 50p {CLOCK_NS / 2 - 0.05:.2f}n {CLOCK_NS}n)",
        f"vrst rst_n 0 pwl(0 0 {RESET_RELEASE_NS}n 0 {RESET_RELEASE_NS + 0.05:.2f}n {{vdd}}){delay}",
    ]
    if not controlled:
        level = "{vdd}" if symbols[0].mode == "fr" else "0"
        mode_points = [f"0 {level}"]
        for time_ns, mode in mode_edges(symbols):
            old = "0" if mode == "fr" else "{vdd}"
            new = "{vdd}" if mode == "fr" else "0"
            mode_points.append(f"{time_ns:.2f}n {old} {time_ns + 0.05:.2f}n {new}")
        lines.append("vmode mode 0 pwl(" + " ".join(mode_points) + ")" + delay)
    lines += ["", "* template and received pulse sources, differential halves"]
    if any(s.shift_ns for s in symbols):
        # A PWL of the shifted template put a breakpoint every 20 ps.
        lines.append(f"btpl_p tpl_src_p 0 v = {TEMPLATE_MV / 2000:.4f}*("
                     + shifted_template_expression(symbols, now) + ")")
    else:
        lines.append(f"btpl_p tpl_src_p 0 v = {TEMPLATE_MV / 2000:.4f}*("
                     + pulse_expression(symbols, now) + ")")
    lines.append("btpl_n tpl_src_n 0 v = -v(tpl_src_p)")
    if controlled:
        lines.append("brx_p rx_src_p 0 v = 0.5*v(amp)*(" + pulse_expression(symbols, now) + ")")
    else:
        lines += [
            "vbits bits 0 pwl(" + step_pwl(symbols, polarity) + ")" + delay,
            f"brx_p rx_src_p 0 v = {received_mv / 2000:.4f}*v(bits)*("
            + pulse_expression(symbols, now) + ")",
        ]
    lines += [
        "brx_n rx_src_n 0 v = -v(rx_src_p)",
        "",
        f".param tstop={at(stop, 1)}",
    ]
    for group in dict.fromkeys(s.group for s in symbols):
        members = [s for s in symbols if s.group == group]
        lines.append(f".param {group}_start={at(members[0].start_ns)} "
                     f"{group}_end={at(members[-1].end_ns)}")
        lines.append(f".csparam {group}_start={{{group}_start}} {group}_end={{{group}_end}}")
    return "\n".join(lines) + "\n"


def bits_text(symbols):
    lines = ["# index mode start_ns centre_ns strobe_ns end_ns bit group shift_ns"]
    for s in symbols:
        lines.append(f"{s.index} {s.mode} {s.start_ns:.3f} {s.centre_ns:.3f} "
                     f"{s.strobe_ns:.3f} {s.end_ns:.3f} {s.bit} {s.group} {s.shift_ns:g}")
    return "\n".join(lines) + "\n"


# Symbols skipped after reset and after a change into each mode, as the
# valid flag skips them. rtl/dhp_settle_pkg.sv holds the same counts.
SETTLE_SYMBOLS = {"reset": 2, "fr": 8, "lp": 3}

# Steps of each search of dhp_trim_search, as its parameters give them
TRIM_STEPS = {"raw": 7, "sign": 1, "magnitude": 4, "near": 5, "final": 4}


def trim_segments():
    """Longest run of dhp_trim_search: the full-rate searches after reset,
    the low-power searches after the change, and the full-rate search at
    the one code after the return. The controller changes the mode pin one
    symbol ahead, so no symbol is spent on a change."""
    steps = TRIM_STEPS
    first = (SETTLE_SYMBOLS["reset"] + steps["raw"] + steps["sign"] + steps["magnitude"]
             + steps["near"])
    return [("fr", first, "search"),
            ("lp", SETTLE_SYMBOLS["lp"] + steps["near"] + steps["final"], "search"),
            ("fr", SETTLE_SYMBOLS["fr"] + steps["final"], "search")]


# Symbol plans of the benches
PLANS = {
    "channel": [("fr", 4, "warmup"), ("fr", 32, "fr"), ("lp", 10, "lp"), ("fr", 4, "return")],
    "trim": trim_segments(),
    "power": [("fr", 8, "warmup"), ("fr", 4, "fr"), ("lp", 12, "settle"), ("lp", 2, "lp")],
    "trim_ripple": [("fr", 4, "warmup"), ("fr", 2, "fr_gain"), ("fr", 2, "fr_pos"),
                    ("fr", 2, "fr_neg"), ("lp", 2, "settle"), ("lp", 2, "lp_gain"),
                    ("lp", 1, "lp_pos"), ("lp", 1, "lp_neg")],
}
CONTROLLED = {"trim"}

# Mode settling: settled full-rate reference symbols, a change to low-power
# with its own reference at the end, and the change back. The received
# pulses alternate in polarity.
PLANS["mode_settle"] = [("fr", 1, "warmup"), ("fr", 4, "fr_ref"), ("lp", 6, "lp"),
                        ("lp", 4, "lp_ref"), ("fr", 16, "fr")]
MODE_SETTLE_BITS = [1, 0] * 16

# Template shifts of -3 to 3 ns, each with both received polarities
SHIFTS_NS = [0.5 * step for step in range(-6, 7)]
SHIFT_BITS = [1] * 4 + [bit for _ in SHIFTS_NS for bit in (1, 0)]
SHIFT_DELAYS = [0.0] * 4 + [shift for shift in SHIFTS_NS for _ in (1, 0)]
PLANS["shift"] = [("fr", 4, "warmup"), ("fr", 2 * len(SHIFTS_NS), "shift")]

# Reset held after power-up: the symbols wait for the deck's
# release_earliest, and the valid flag skips the first SETTLE_SYMBOLS
# ["reset"] of them as after any reset.
PLANS["reset_hold"] = [("fr", SETTLE_SYMBOLS["reset"], "reset"), ("fr", 18, "valid")]
RELEASED_AFTER = {"reset_hold": "release_earliest"}

# Gain groups carry 20 mV pulses of both polarities at code 0. The code
# groups carry no pulse at code +15 (pos) or -15 (neg). Node code_on is 1
# at full-scale magnitude and node code_sign is 1 where the code is negative.
TRIM_RIPPLE_BITS = [1, 0] * 8


def trim_ripple_polarity(symbol):
    return 0 if symbol.group.endswith(("_pos", "_neg")) else signed_bit(symbol)


def trim_code_lines(symbols):
    magnitude = step_pwl(symbols, lambda s: 1 if s.group.endswith(("_pos", "_neg")) else 0)
    sign = step_pwl(symbols, lambda s: 1 if s.group.endswith("_neg") else 0)
    return f"vcode code_on 0 pwl({magnitude})\nvsign code_sign 0 pwl({sign})\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plan", choices=sorted(PLANS))
    parser.add_argument("outdir", type=Path)
    args = parser.parse_args(argv)
    if args.plan == "shift":
        symbols = plan(PLANS["shift"], bits=SHIFT_BITS, shifts=SHIFT_DELAYS)
    elif args.plan == "trim_ripple":
        symbols = plan(PLANS["trim_ripple"], bits=TRIM_RIPPLE_BITS)
    elif args.plan == "mode_settle":
        symbols = plan(PLANS["mode_settle"], bits=MODE_SETTLE_BITS)
    else:
        symbols = plan(PLANS[args.plan])
    args.outdir.mkdir(parents=True, exist_ok=True)
    if args.plan == "trim_ripple":
        text = include_text(symbols, polarity=trim_ripple_polarity) + trim_code_lines(symbols)
    else:
        text = include_text(symbols, controlled=args.plan in CONTROLLED,
                            release_after=RELEASED_AFTER.get(args.plan))
    (args.outdir / f"{args.plan}.inc").write_text(text)
    (args.outdir / f"{args.plan}.bits").write_text(bits_text(symbols))
    return 0


if __name__ == "__main__":
    sys.exit(main())
