# ============================================================================
# test_flow_figures.py   violation and slack figures of the logic flow
# ============================================================================

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import flow_figures  # noqa: E402

CASES = ROOT / "tests" / "cases"
NAMES = {
    "route_drc": "5_route_drc.rpt",
    "antennas": "5_2_route.log",
    "final": "6_report.json",
    "timing_slow": "timing_slow.log",
    "timing_fast": "timing_fast.log",
}


def case_files(folder):
    return {key: folder / name for key, name in NAMES.items()}


def copied_case(tmp_path, case):
    target = tmp_path / case
    shutil.copytree(CASES / case, target)
    return case_files(target)


def timing_log(corner, setup, hold):
    return (f"corner {corner} setup\nworst slack max {setup}\n"
            f"corner {corner} hold\nworst slack min {hold}\nplacement legal\n")


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_clean_run():
    result = flow_figures.figures(case_files(CASES / "flow_clean"))
    assert result["violations"] == 0
    assert result["route_drc"] == 0
    assert result["setup_slack_ns"] == pytest.approx(0.1234)
    assert result["hold_slack_ns"] == pytest.approx(0.0842)
    assert result["setup_slack_fast_ns"] == pytest.approx(1.078)
    assert result["cells"] == 131


def test_violating_run_adds_every_part():
    result = flow_figures.figures(case_files(CASES / "flow_violating"))
    assert result["route_drc"] == 3
    assert (result["antenna_nets"], result["antenna_pins"]) == (2, 3)
    assert (result["max_slew"], result["max_cap"], result["max_fanout"]) == (1, 0, 2)
    assert result["violations"] == 3 + 2 + 3 + 1 + 0 + 2


def test_negative_slack_keeps_its_sign():
    result = flow_figures.figures(case_files(CASES / "flow_violating"))
    assert result["setup_slack_ns"] == pytest.approx(-0.12)
    assert result["hold_slack_ns"] == pytest.approx(-0.02)


@pytest.mark.parametrize("slow, fast, worst", [
    ((0.30, 0.05), (0.70, 0.02), (0.30, 0.02)),
    ((0.70, 0.02), (0.30, 0.05), (0.30, 0.02)),
])
def test_worst_corner_in_either_order(tmp_path, slow, fast, worst):
    files = copied_case(tmp_path, "flow_clean")
    files["timing_slow"].write_text(timing_log("slow", *slow))
    files["timing_fast"].write_text(timing_log("fast", *fast))
    result = flow_figures.figures(files)
    assert result["setup_slack_ns"] == pytest.approx(worst[0])
    assert result["hold_slack_ns"] == pytest.approx(worst[1])


def test_command_prints_figures(capsys, tmp_path):
    work = tmp_path / "run"
    for key, path in flow_figures.run_files(work).items():
        path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / "flow_violating" / NAMES[key], path)
    assert flow_figures.main([str(work)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "violations = 11" in lines
    assert "setup_slack_ns = -0.1200" in lines


# ----------------------------------------------------------------------------
# Missing and garbled reports
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("key", sorted(NAMES))
def test_missing_report_fails(tmp_path, key):
    files = copied_case(tmp_path, "flow_clean")
    files[key].unlink()
    with pytest.raises(flow_figures.FlowError):
        flow_figures.figures(files)


@pytest.mark.parametrize("key, text", [
    ("route_drc", "DRC report truncated\n"),
    ("antennas", "[INFO ANT-0002] Found net violations.\n"),
    ("final", '{"finish__timing__drv__max_slew": 0'),
    ("final", '{"finish__timing__drv__max_slew": 0, "finish__timing__drv__max_cap": 0}'),
    ("timing_slow", "corner slow setup\nworst slack max\nplacement legal\n"),
    ("timing_slow", timing_log("fast", 0.1, 0.1)),
    ("timing_fast", timing_log("fast", 0.1, 0.1).replace("placement legal\n", "")),
])
def test_garbled_report_fails(tmp_path, key, text):
    files = copied_case(tmp_path, "flow_clean")
    files[key].write_text(text)
    with pytest.raises(flow_figures.FlowError):
        flow_figures.figures(files)


def test_command_fails_without_figures(capsys, tmp_path):
    assert flow_figures.main([str(tmp_path / "absent")]) == 1
    assert " = " not in capsys.readouterr().out
