#!/usr/bin/env python3
# ============================================================================
# flow_figures.py       violations and slack of a dhp_logic flow run
# ============================================================================

import argparse
import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
DESIGN_PARTS = ("sky130hd", "dhp_logic", "base")
ELECTRICAL_KEYS = {
    "max_slew": "finish__timing__drv__max_slew",
    "max_cap": "finish__timing__drv__max_cap",
    "max_fanout": "finish__timing__drv__max_fanout",
}
CELL_KEY = "finish__design__instance__count__stdcell"

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


def run_files(work):
    """Report files of one run folder of flow/run_flow.sh."""
    work = Path(work)
    reports = work.joinpath("reports", *DESIGN_PARTS)
    logs = work.joinpath("logs", *DESIGN_PARTS)
    files = {
        "route_drc": reports / "5_route_drc.rpt",
        "antennas": logs / "5_2_route.log",
        "final": logs / "6_report.json",
    }
    for corner in CORNERS:
        files[f"timing_{corner}"] = work / f"timing_{corner}.log"
    return files


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error


# ----------------------------------------------------------------------------
# Report readers
# ----------------------------------------------------------------------------

def route_drc_count(text):
    """Violations in the detailed router's DRC report; an empty report is clean."""
    lines = [line for line in text.splitlines() if line.strip()]
    count = sum(1 for line in lines if line.strip().startswith("violation type:"))
    if lines and count == 0:
        raise FlowError("the routing DRC report holds no violation records")
    return count


def antenna_counts(text):
    """Net and pin violations of the last check_antennas in the routing log.
    Its report file is empty when the design is clean, so the log is read."""
    nets = re.findall(r"Found (\d+) net violations", text)
    pins = re.findall(r"Found (\d+) pin violations", text)
    if not nets or not pins:
        raise FlowError("the antenna report gives no net or pin count")
    return int(nets[-1]), int(pins[-1])


def final_metrics(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the final metrics are not JSON: {error}") from error
    if not isinstance(metrics, dict):
        raise FlowError("the final metrics are not a JSON object")
    counts = {}
    for name, key in list(ELECTRICAL_KEYS.items()) + [("cells", CELL_KEY)]:
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value < 0:
            raise FlowError(f"the final metrics lack a count for {key}")
        counts[name] = int(value)
    return counts


def corner_slack(text, corner):
    """Setup and hold worst slack (ns) from the log of flow/timing.tcl."""
    found = {}
    for check, side in (("setup", "max"), ("hold", "min")):
        pattern = rf"^corner (\S+) {check}\s*\n\s*worst slack {side} {NUMBER}\s*$"
        matches = re.findall(pattern, text, re.MULTILINE)
        if len(matches) != 1:
            raise FlowError(f"the {corner} timing log has no single {check} slack")
        name, value = matches[0]
        if name != corner:
            raise FlowError(f"the {corner} timing log reports corner {name}")
        found[check] = float(value)
    if "placement legal" not in text:
        raise FlowError(f"the {corner} timing log does not end with a legal placement")
    return found


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(files):
    """Figures of one run, in print order. Raises FlowError on any gap."""
    route_drc = route_drc_count(read(files["route_drc"]))
    antenna_nets, antenna_pins = antenna_counts(read(files["antennas"]))
    metrics = final_metrics(read(files["final"]))
    slack = {corner: corner_slack(read(files[f"timing_{corner}"]), corner) for corner in CORNERS}

    result = {
        "route_drc": route_drc,
        "antenna_nets": antenna_nets,
        "antenna_pins": antenna_pins,
    }
    for name in ELECTRICAL_KEYS:
        result[name] = metrics[name]
    result["violations"] = sum(result.values())
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = slack[corner]["setup"]
        result[f"hold_slack_{corner}_ns"] = slack[corner]["hold"]
    result["setup_slack_ns"] = min(slack[corner]["setup"] for corner in CORNERS)
    result["hold_slack_ns"] = min(slack[corner]["hold"] for corner in CORNERS)
    result["cells"] = metrics["cells"]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="run folder of flow/run_flow.sh")
    args = parser.parse_args(argv)
    try:
        result = figures(run_files(args.work))
    except FlowError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
