#!/usr/bin/env python3
# ============================================================================
# coupling.py            wiring capacitance onto the matched nets of the core
# ============================================================================
"""Reads Magic-extracted netlists (Cw lines) and prints, for each matched
set, the capacitance from every supply, bias and control line to each member
and the spread within the set.

Several netlists are joined on the ports of their subcircuits, as in
dhp_core. Nets that Magic marks floating (dummy poly) are eliminated, so
their coupling appears as the series path that it is."""

import argparse
import re
import sys
from pathlib import Path

SETS = {"z": ["z1", "z2", "z3", "z4"], "out": ["out_p", "out_n"]}
LINES = ["vdd", "vss", "vs", "vt", "nb", "ib_mult", "vgl",
         "rx_p", "rx_n", "tpl_p", "tpl_n"]

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnum])?f?$", re.I)


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * (1e6 if suffix == "meg" else SCALE.get(suffix, 1.0))


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def read(path):
    """(name, ports, {frozenset(a, b): farad}, floating nets) of one netlist."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    cell, ports, pairs, floating, ended = None, None, {}, set(), False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            if ports is not None:
                raise NetlistError(f"{path}:{number}: more than one subcircuit")
            cell, ports = fields[1], fields[2:]
        elif head == ".ends":
            ended = True
        elif ports is None or ended:
            continue
        elif head.startswith("cw"):
            if len(fields) != 4:
                raise NetlistError(f"{path}:{number}: coupling line without two nets and a value")
            try:
                farad = value(fields[3])
            except ValueError:
                raise NetlistError(f"{path}:{number}: bad value {fields[3]!r}") from None
            if farad < 0:
                raise NetlistError(f"{path}:{number}: negative capacitance")
            if fields[1] != fields[2]:
                key = frozenset(fields[1:3])
                pairs[key] = pairs.get(key, 0.0) + farad
        elif head.startswith("rfloat"):
            floating.add(fields[1])
    if ports is None:
        raise NetlistError(f"{path}: no .subckt line")
    if not ended:
        raise NetlistError(f"{path}: no .ends line")
    return cell, ports, pairs, floating


def join(paths):
    """Coupling of several netlists joined on their ports. Internal nets keep
    their names in the first netlist and take their cell's name as a prefix
    in the others (dhp_offset.s3)."""
    total, floating, nets = {}, set(), set()
    for index, path in enumerate(paths):
        cell, ports, pairs, loose = read(path)

        def name(net):
            return net if index == 0 or net in ports else f"{cell}.{net}"

        for key, farad in pairs.items():
            a, b = (name(net) for net in key)
            joined = frozenset((a, b))
            total[joined] = total.get(joined, 0.0) + farad
            nets.update((a, b))
        floating.update(name(net) for net in loose)
    return total, floating, nets


def eliminate(pairs, floating):
    """Star-mesh reduction of each floating net, exact for a capacitor network."""
    pairs = dict(pairs)
    for net in sorted(floating):
        arms = {}
        for key in [key for key in pairs if net in key]:
            (other,) = key - {net}
            arms[other] = pairs.pop(key)
        whole = sum(arms.values())
        if whole <= 0:
            continue
        others = sorted(arms)
        for i, a in enumerate(others):
            for b in others[i + 1:]:
                key = frozenset((a, b))
                pairs[key] = pairs.get(key, 0.0) + arms[a] * arms[b] / whole
    return pairs


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def tables(pairs, nets, sets, lines):
    """{set: [(line, [farad of each member], spread, highest, lowest)]}."""
    missing = [net for members in sets.values() for net in members if net not in nets]
    missing += [net for net in lines if net not in nets]
    if missing:
        raise NetlistError("missing nets: " + " ".join(dict.fromkeys(missing)))
    result = {}
    for label, members in sets.items():
        rows = []
        for line in lines + ["total"]:
            if line in members:
                continue
            if line == "total":
                values = [sum(f for key, f in pairs.items() if member in key) for member in members]
            else:
                values = [pairs.get(frozenset((line, member)), 0.0) for member in members]
            high = max(range(len(values)), key=lambda k: values[k])
            low = min(range(len(values)), key=lambda k: values[k])
            rows.append((line, values, values[high] - values[low], members[high], members[low]))
        result[label] = rows
    return result


def render(result, sets):
    text = []
    name = max([10] + [len(row[0]) + 2 for rows in result.values() for row in rows])
    for label, rows in result.items():
        members = sets[label]
        text.append(f"{'fF':{name}s}" + "".join(f"{m:>9s}" for m in members) + f"{'spread':>9s}  high/low")
        for line, values, spread, high, low in rows:
            cells = "".join(f"{v * 1e15:9.3f}" for v in values)
            text.append(f"{line:{name}s}{cells}{spread * 1e15:9.3f}  {high}/{low}")
        text.append("")
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlists", nargs="+", help="Magic-extracted SPICE netlists")
    parser.add_argument("--line", action="append", default=[],
                        help="another line to report (repeatable)")
    parser.add_argument("--direct", action="store_true",
                        help="keep floating nets instead of eliminating them")
    parser.add_argument("--max-spread", action="append", default=[], metavar="LINE=FF",
                        help="fail when LINE's spread within any set exceeds FF")
    args = parser.parse_args(argv)

    limits = {}
    for item in args.max_spread:
        line, _, bound = item.partition("=")
        try:
            limits[line] = float(bound) * 1e-15
        except ValueError:
            parser.error(f"bad --max-spread {item!r}")
    lines = LINES + [line for line in args.line if line not in LINES]

    try:
        pairs, floating, nets = join(args.netlists)
        if not args.direct:
            pairs = eliminate(pairs, floating)
        result = tables(pairs, nets, SETS, lines)
    except NetlistError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    print(render(result, SETS), end="")

    status = 0
    for label, rows in result.items():
        for line, _, spread, high, low in rows:
            if line in limits and spread > limits[line]:
                print(f"coupling: {line} onto {label} spreads {spread * 1e15:.3f} fF "
                      f"({high} over {low}), above {limits[line] * 1e15:g} fF", file=sys.stderr)
                status = 1
    missing = set(limits) - {row[0] for rows in result.values() for row in rows}
    if missing:
        print("coupling: no such line for --max-spread: " + " ".join(sorted(missing)), file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
