# ============================================================================
# psrr_shares.py        supply shares of one psrr sample by device group
# ============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

# ----------------------------------------------------------------------------
# Device groups
# ----------------------------------------------------------------------------
GROUPS = [
    ("loads",   "triode loads of dhp_mult"),
    ("cmfb",    "dhp_cmfb"),
    ("tails",   "bias mirrors and gate capacitors of dhp_mult (both tails)"),
    ("bias",    "dhp_bias"),
    ("wiring",  "wiring capacitance to vdd in the core"),
    ("gmint",   "dhp_gmint and trim mirror"),
    ("pins",    "control pins tied to vdd (mode in full-rate, integ)"),
    ("rest",    "other devices on vdd"),
]
LABELS = dict(GROUPS)
CELL_GROUPS = {"dhp_bias": "bias", "dhp_gmint": "gmint", "dhp_trim": "gmint"}
OUTPUTS = {"out_p", "out_n"}
SUPPLY = "vdd"


# differential and common-mode output of each mode
OUTPUT_COLUMNS = [
    "let d_fr_re = real(fr_p - fr_n)",         "let d_fr_im = imag(fr_p - fr_n)",
    "let c_fr_re = real((fr_p + fr_n) / 2)",   "let c_fr_im = imag((fr_p + fr_n) / 2)",
    "let d_lp_re = real(lp_p - lp_n)",         "let d_lp_im = imag(lp_p - lp_n)",
    "let c_lp_re = real((lp_p + lp_n) / 2)",   "let c_lp_im = imag((lp_p + lp_n) / 2)",
]
FREQUENCIES = (30e6, 100e6, 200e6)


class SharesError(Exception):
    pass


def join_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def device_nodes(tokens):
    """Node tokens of a leaf element, or None for anything else."""
    kind = tokens[0][0].lower()
    if kind == "c" or kind == "r":
        return tokens[1:3]
    if kind == "x":
        for index, token in enumerate(tokens[1:], start=1):
            if token.lower().startswith("sky130_fd_pr__"):
                return tokens[1:index]
    return None


def group_of(cell, tokens, nodes):
    kind = tokens[0][0].lower()
    lowered = {node.lower() for node in nodes}
    if cell == "dhp_mult":
        if kind == "c":
            return "wiring"
        model = tokens[len(nodes) + 1].lower()
        if "pfet" in model and lowered & OUTPUTS:
            return "loads"
        return "tails"
    if cell == "dhp_cmfb":
        return "wiring" if kind == "c" else "cmfb"
    if cell in CELL_GROUPS:
        return CELL_GROUPS[cell]
    if cell in ("chain", None) and kind == "x":
        return "gmint"
    return "rest"


def subckt_ports(*texts):
    """Port names of every .subckt defined in the texts."""
    ports = {}
    for text in texts:
        for line in join_lines(text):
            tokens = line.split()
            if len(tokens) >= 2 and tokens[0].lower() == ".subckt":
                ports[tokens[1].lower()] = [t.lower() for t in tokens[2:] if "=" not in t]
    return ports


def instance_pins(tokens, ports):
    """Positions of a subcircuit instance's nodes that tie a control pin to vdd.

    A node on vdd at a port that is not the cell's own supply is a control pin
    held high (a mode pin in full-rate); it follows the supply in the whole
    run, so it gets a group of its own."""
    names = [token for token in tokens[1:] if "=" not in token]
    if not names:
        raise SharesError(f"instance {tokens[0]} names no cell")
    cell, nodes = names[-1].lower(), names[:-1]
    if not any(node.lower() == SUPPLY for node in nodes):
        return []
    if cell not in ports:
        raise SharesError(f"instance {tokens[0]} of {cell}: ports unknown, "
                          "so its vdd nodes cannot be split")
    if len(ports[cell]) != len(nodes):
        raise SharesError(f"instance {tokens[0]} has {len(nodes)} nodes, "
                          f"{cell} has {len(ports[cell])} ports")
    return [index + 1 for index, (node, port) in enumerate(zip(nodes, ports[cell]))
            if node.lower() == SUPPLY and port != SUPPLY]


# ----------------------------------------------------------------------------
# Netlist split
# ----------------------------------------------------------------------------
def split_supply(text, ports=None):
    """Move every leaf element's vdd terminal onto a net of its group, and
    every control pin that a subcircuit instance ties to vdd onto vdd_pins.

    ports maps each cell to its port names (default: the cells of text).
    Returns the new text and the set of groups that got devices."""
    if ports is None:
        ports = subckt_ports(text)
    cell = None
    used = set()
    out = []
    for line in join_lines(text):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            out.append(line)
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            cell = tokens[1].lower()
        elif head == ".ends":
            cell = None
        nodes = None if head.startswith(".") else device_nodes(tokens)
        if nodes and any(node.lower() == SUPPLY for node in nodes):
            group = group_of(cell, tokens, nodes)
            used.add(group)
            for index in range(1, len(nodes) + 1):
                if tokens[index].lower() == SUPPLY:
                    tokens[index] = f"{SUPPLY}_{group}"
            line = " ".join(tokens)
        elif nodes is None and head.startswith("x"):
            pins = instance_pins(tokens, ports)
            if pins:
                used.add("pins")
                for index in pins:
                    tokens[index] = f"{SUPPLY}_pins"
                line = " ".join(tokens)
        out.append(line)
    return "\n".join(out) + "\n", used


def point_runs(name, frequencies, columns):
    """One-point AC runs at each frequency, appended to shares_NAME_points.txt."""
    lines = []
    for index, frequency in enumerate(frequencies):
        if index == 0:
            lines.append("set wr_vecnames")
        lines.append(f"ac lin 1 {frequency:g} {frequency:g}")
        lines += columns
        names = " ".join(line.split()[1] for line in columns)
        lines.append(f"wrdata shares_{name}_points.txt {names}")
        if index == 0:
            lines += ["unset wr_vecnames", "set appendwrite"]
    lines += ["unset appendwrite", "set wr_vecnames"]
    return lines


def control_split(deck, groups, frequencies=()):
    """Replace the deck's supply AC run by one AC run per group and one whole,
    each followed by one-point runs at the given frequencies."""
    lines = deck.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.strip().lower() == ".control")
        first_ac = next(i for i in range(start, len(lines)) if lines[i].split()[:1] == ["ac"])
        vdd_line = next(i for i, line in enumerate(lines)
                        if re.match(r"^vdd\s+vdd\s+0\s+", line, re.I))
    except StopIteration:
        raise SharesError("deck has no .control block, AC run or vdd source") from None
    level = lines[vdd_line].split(None, 3)[3]
    sweep = lines[first_ac]

    sources = [".global " + " ".join(f"{SUPPLY}_{g}" for g in groups)]
    sources += [f"vsup_{g} {SUPPLY}_{g} 0 {level}" for g in groups]
    gain = ["let rx_fr_re = real(fr_p - fr_n)", "let rx_fr_im = imag(fr_p - fr_n)",
            "let rx_lp_re = real(lp_p - lp_n)", "let rx_lp_im = imag(lp_p - lp_n)"]
    control = gain + [
        "set wr_singlescale", "set wr_vecnames",
        "wrdata shares_rx.txt rx_fr_re rx_fr_im rx_lp_re rx_lp_im",
    ]
    if frequencies:
        control += point_runs("rx", frequencies, gain)
    control.append("alter vrxac acmag=0")
    for run in groups + ["whole"]:
        for g in groups:
            magnitude = 1 if run in (g, "whole") else 0
            control.append(f"alter vsup_{g} acmag={magnitude}")
        control.append(f"alter vdd acmag={1 if run == 'whole' else 0}")
        control.append(sweep)
        control += OUTPUT_COLUMNS
        control.append(f"wrdata shares_{run}.txt d_fr_re d_fr_im c_fr_re c_fr_im "
                       "d_lp_re d_lp_im c_lp_re c_lp_im")
        if frequencies:
            control += point_runs(run, frequencies, OUTPUT_COLUMNS)
    control.append(".endc")
    body = lines[:vdd_line + 1] + sources + lines[vdd_line + 1:first_ac + 1] + control + [".end"]
    return "\n".join(body) + "\n"


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------
def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise SharesError(f"{path}: missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        raise SharesError(f"{path}: no data")
    names = rows[0]
    columns = {name: [] for name in names}
    for row in rows[1:]:
        if len(row) != len(names):
            raise SharesError(f"{path}: row of {len(row)} values under {len(names)} names")
        try:
            values = [float(value) for value in row]
        except ValueError:
            raise SharesError(f"{path}: unreadable value in {row}") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def complex_column(table, name, path="table"):
    if name + "_re" not in table or name + "_im" not in table:
        raise SharesError(f"{path}: no column {name}")
    return [complex(a, b) for a, b in zip(table[name + "_re"], table[name + "_im"])]


def worst_point(frequency, gains, wholes, low=1e6, high=200e6):
    """(mode, index, rejection in dB) of the smallest rejection over the band."""
    worst = None
    for mode in gains:
        for index, f in enumerate(frequency):
            if not low * (1 - 1e-9) <= f <= high * (1 + 1e-9):
                continue
            if wholes[mode][index] == 0:
                raise SharesError(f"zero supply response, {mode} at {f:g} Hz")
            rejection = 20 * math.log10(abs(gains[mode][index]) / abs(wholes[mode][index]))
            if worst is None or rejection < worst[2]:
                worst = (mode, index, rejection)
    if worst is None:
        raise SharesError("no frequency inside the band")
    return worst


def shares(folder, groups, modes=("fr", "lp")):
    folder = Path(folder)
    rx = read_table(folder / "shares_rx.txt")
    frequency = rx["frequency"]
    gains = {mode: complex_column(rx, f"rx_{mode}") for mode in ("fr", "lp")}
    runs = {}
    for run in groups + ["whole"]:
        table = read_table(folder / f"shares_{run}.txt")
        if table["frequency"] != frequency:
            raise SharesError(f"shares_{run}.txt: frequencies differ from the gain run")
        runs[run] = {key: complex_column(table, key, run)
                     for key in ("d_fr", "c_fr", "d_lp", "c_lp")}
    wholes = {mode: runs["whole"][f"d_{mode}"] for mode in modes}
    mode, index, rejection = worst_point(frequency, {m: gains[m] for m in modes}, wholes)
    rows = [(g, runs[g][f"d_{mode}"][index], runs[g][f"c_{mode}"][index]) for g in groups]
    return {
        "mode": mode, "frequency": frequency[index], "rejection_db": rejection,
        "gain": gains[mode][index], "whole": wholes[mode][index],
        "whole_cm": runs["whole"][f"c_{mode}"][index], "rows": rows,
        "sum": sum(row[1] for row in rows), "sum_cm": sum(row[2] for row in rows),
    }


def shares_at(folder, groups, mode, frequencies):
    """Shares of one mode at each frequency of the one-point runs."""
    folder = Path(folder)
    tables = {run: read_table(folder / f"shares_{run}_points.txt")
              for run in ["rx"] + groups + ["whole"]}
    found = tables["rx"]["frequency"]
    if len(found) != len(frequencies) or any(
            abs(a - b) > 1e-6 * b for a, b in zip(found, frequencies)):
        raise SharesError(f"shares_rx_points.txt: frequencies {found}, "
                          f"expected {list(frequencies)}")
    for run, table in tables.items():
        if table["frequency"] != found:
            raise SharesError(f"shares_{run}_points.txt: frequencies differ from the gain run")
    gains = complex_column(tables["rx"], f"rx_{mode}", "rx")
    columns = {run: {key: complex_column(tables[run], f"{key}_{mode}", run) for key in ("d", "c")}
               for run in groups + ["whole"]}
    points = []
    for index, frequency in enumerate(found):
        whole = columns["whole"]["d"][index]
        if whole == 0:
            raise SharesError(f"zero supply response, {mode} at {frequency:g} Hz")
        rows = [(g, columns[g]["d"][index], columns[g]["c"][index]) for g in groups]
        points.append({
            "mode": mode, "frequency": frequency, "gain": gains[index], "whole": whole,
            "whole_cm": columns["whole"]["c"][index], "rows": rows,
            "rejection_db": 20 * math.log10(abs(gains[index]) / abs(whole)),
            "sum": sum(row[1] for row in rows), "sum_cm": sum(row[2] for row in rows),
        })
    return points


def check_sum(result, tolerance=0.01):
    error = abs(result["sum"] - result["whole"])
    if error > tolerance * abs(result["whole"]):
        raise SharesError(f"groups add up to {result['sum']:.4g}, whole run gives "
                          f"{result['whole']:.4g}")


def number(value):
    return f"{value.real:+.4f} {value.imag:+.4f}j"


def format_table(result):
    mode = {"fr": "full-rate", "lp": "low-power"}[result["mode"]]
    lines = [
        f"worst point: {mode} at {result['frequency'] / 1e6:.1f} MHz, "
        f"rejection {result['rejection_db']:.2f} dB, received-input gain "
        f"{abs(result['gain']):.3f}",
        "",
        f"| {'Group driven alone':58} | {'Differential share':20} | {'Common-mode share':20} |",
        f"|{'-' * 60}|{'-' * 22}|{'-' * 22}|",
    ]
    for group, differential, common in result["rows"]:
        lines.append(f"| {LABELS[group]:58} | {number(differential):20} | {number(common):20} |")
    lines.append(f"| {'sum':58} | {number(result['sum']):20} | {number(result['sum_cm']):20} |")
    lines.append(f"| {'whole supply driven':58} | {number(result['whole']):20} | "
                 f"{number(result['whole_cm']):20} |")
    return "\n".join(lines)


def format_points(points):
    mode = {"fr": "full-rate", "lp": "low-power"}[points[0]["mode"]]
    heads = [f"{point['frequency'] / 1e6:g} MHz" for point in points]
    lines = [
        f"differential shares, {mode}, in V/V",
        "",
        f"| {'Group driven alone':58} |" + "".join(f" {head:20} |" for head in heads),
        f"|{'-' * 60}|" + f"{'-' * 22}|" * len(points),
    ]
    for index, (group, _, _) in enumerate(points[0]["rows"]):
        values = "".join(f" {number(point['rows'][index][1]):20} |" for point in points)
        lines.append(f"| {LABELS[group]:58} |{values}")
    for label, key in (("sum", "sum"), ("whole supply driven", "whole")):
        values = "".join(f" {number(point[key]):20} |" for point in points)
        lines.append(f"| {label:58} |{values}")
    values = "".join(f" {point['rejection_db']:17.2f} dB |" for point in points)
    lines.append(f"| {'rejection':58} |{values}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="supply shares of one psrr sample")
    parser.add_argument("sample", help="sample folder of a psrr run (run.sp, cells.spice)")
    parser.add_argument("--spice-init", required=True, help="the run's spice folder")
    parser.add_argument("--out", required=True)
    parser.add_argument("--mode", choices=["fr", "lp"], help="worst point of one mode only")
    parser.add_argument("--frequency", type=float, action="append",
                        help="frequency of a share table in Hz, repeated "
                             "(default 30, 100 and 200 MHz)")
    args = parser.parse_args(argv)

    sample = Path(args.sample)
    out = Path(args.out)
    try:
        deck = (sample / "run.sp").read_text()
        cells = (sample / "cells.spice").read_text()
    except OSError as error:
        print(f"psrr_shares: {error}", file=sys.stderr)
        return 1
    try:
        ports = subckt_ports(cells, deck)
        cells, used_cells = split_supply(cells, ports)
        deck, used_deck = split_supply(deck, ports)
        groups = [g for g, _ in GROUPS if g in used_cells | used_deck]
        frequencies = args.frequency or list(FREQUENCIES)
        deck = control_split(deck, groups, frequencies)
    except SharesError as error:
        print(f"psrr_shares: {error}", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    for name in out.glob("shares_*.txt"):
        name.unlink()
    (out / "cells.spice").write_text(cells)
    (out / "run.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(Path(args.spice_init).resolve()))
    with open(out / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, env=environment,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        print(f"psrr_shares: ngspice exited {status}, see {out / 'run.log'}", file=sys.stderr)
        return 1
    try:
        result = shares(out, groups, [args.mode] if args.mode else ["fr", "lp"])
        check_sum(result)
        points = shares_at(out, groups, result["mode"], frequencies)
        for point in points:
            check_sum(point)
    except SharesError as error:
        print(f"psrr_shares: {error}", file=sys.stderr)
        return 1
    print(format_table(result))
    print()
    print(format_points(points))
    return 0


if __name__ == "__main__":
    sys.exit(main())
