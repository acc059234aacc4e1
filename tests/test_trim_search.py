# ============================================================================
# test_trim_search.py    trim controller against an ideal comparator
# ============================================================================

import re
import subprocess
from pathlib import Path

import pytest

import stimulus

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "trim_search_ideal.sp"

# The ideal run stops where the trim bench stops, so a search that
# outlasts the bench's symbol plan loses its last figures here too.
TRIM_PLAN = stimulus.plan(stimulus.PLANS["trim"])
STOP_NS = TRIM_PLAN[-1].end_ns + 1.0
LOW_POWER = [s for s in TRIM_PLAN if s.mode == "lp"]
LOW_POWER_END_NS = LOW_POWER[-1].end_ns
RETURN = [s for s in TRIM_PLAN if s.mode == "fr" and s.start_ns >= LOW_POWER_END_NS]
SETTLE = stimulus.SETTLE_SYMBOLS
STEPS = stimulus.TRIM_STEPS
# End of the low-power search at the full-rate code
NEAR_LP_END_NS = LOW_POWER[SETTLE["lp"] + STEPS["near"] - 1].end_ns


def search(tmp_path, **params):
    text = DECK.read_text().replace("@ROOT@", str(ROOT)).replace("@STOP@", f"{STOP_NS:.1f}n")
    overrides = " ".join(f"{name}={value}" for name, value in params.items())
    if overrides:
        text = text.replace(".tran", f".param {overrides}\n.tran", 1)
    deck = tmp_path / "search.sp"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    figures = {}
    for name, value in re.findall(r"^(\w+) = (-?[\d.]+)$", run.stdout, re.M):
        figures.setdefault(name, []).append(float(value))
    figures["out_of_range"] = re.findall(r"^(\w+): out of range$", run.stdout, re.M)
    return figures


def worst(offset_fr, offset_lp, lsb_fr, lsb_lp, code):
    return max(abs(offset_fr - code * lsb_fr), abs(offset_lp - code * lsb_lp))


@pytest.fixture(scope="module")
def cosim_built():
    for name in ("dhp_seq_cosim.so", "dhp_trim_search_cosim.so"):
        if not (ROOT / "build" / "cosim" / name).is_file():
            pytest.fail(f"build/cosim/{name} is missing: run make cosim")


# ----------------------------------------------------------------------------
# Known flips and steps
# ----------------------------------------------------------------------------
def test_known_offset_and_steps(tmp_path, cosim_built):
    result = search(tmp_path, offset_fr="23.3m", offset_lp="23.3m", lsb_fr="2.5m", lsb_lp="3m")
    assert result["raw_flip_mv"] == [pytest.approx(23.3, abs=0.6)]
    assert result["near_code"] == [9.0]
    assert result["fr_near_flip_mv"] == [pytest.approx(0.8, abs=0.6)]
    assert result["lp_near_flip_mv"] == [pytest.approx(-3.7, abs=0.6)]
    # code 8 gives 3.3 and -0.7 mV, code 9 gives 0.8 and -3.7 mV
    assert result["code"] == [8.0]
    assert result["lp_flip_mv"] == [pytest.approx(-0.7, abs=0.6)]
    assert result["fr_flip_mv"] == [pytest.approx(3.3, abs=0.6)]
    assert result["flip_mv"] == [result["lp_flip_mv"][0], result["fr_flip_mv"][0]]
    assert result["fr_lsb_mv"] == [pytest.approx(2.5, abs=1.1)]
    assert result["lp_lsb_mv"] == [pytest.approx(3.0, abs=1.1)]
    assert result["out_of_range"] == []


def test_negative_offset_takes_a_negative_code(tmp_path, cosim_built):
    result = search(tmp_path, offset_fr="-20m", offset_lp="-20m", lsb_fr="2.5m", lsb_lp="2.5m")
    assert result["raw_flip_mv"] == [pytest.approx(-20.0, abs=0.6)]
    assert result["near_code"] == [-8.0]
    assert result["code"] == [-8.0]
    assert result["fr_flip_mv"] == [pytest.approx(0.0, abs=0.6)]


def test_kept_code_ends_the_run_without_the_return(tmp_path, cosim_built):
    # code 4 leaves 1.0 mV in both modes, so no other code is better
    result = search(tmp_path, offset_fr="11.0m", offset_lp="11.0m", lsb_fr="2.5m", lsb_lp="2.5m")
    assert result["code"] == result["near_code"] == [4.0]
    assert result["fr_flip_mv"] == result["fr_near_flip_mv"]
    assert result["flip_mv"] == [result["lp_flip_mv"][0], result["fr_flip_mv"][0]]
    assert NEAR_LP_END_NS < result["stop_ns"][0] < NEAR_LP_END_NS + 5.0


def test_changed_code_returns_to_full_rate(tmp_path, cosim_built):
    result = search(tmp_path, offset_fr="10.3m", offset_lp="17.3m", lsb_fr="2.5m", lsb_lp="3m")
    assert result["code"] != result["near_code"]
    assert result["fr_flip_mv"] != result["fr_near_flip_mv"]
    assert LOW_POWER_END_NS + 50.0 < result["stop_ns"][0] < STOP_NS


def test_nearest_code_is_kept_on_either_side(tmp_path, cosim_built):
    # 4.6 steps rounds up, 4.4 steps rounds down
    up = search(tmp_path, offset_fr="11.5m", offset_lp="11.5m", lsb_fr="2.5m", lsb_lp="2.5m")
    down = search(tmp_path, offset_fr="11.0m", offset_lp="11.0m", lsb_fr="2.5m", lsb_lp="2.5m")
    assert up["near_code"] == [5.0]
    assert down["near_code"] == [4.0]


# ----------------------------------------------------------------------------
# One code for both modes
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("offset_fr, offset_lp", [(10.3, 17.3), (17.3, 10.3)])
def test_code_minimises_the_larger_flip(tmp_path, cosim_built, offset_fr, offset_lp):
    result = search(tmp_path, offset_fr=f"{offset_fr}m", offset_lp=f"{offset_lp}m",
                    lsb_fr="2.5m", lsb_lp="3m")
    best = min(range(-15, 16), key=lambda code: worst(offset_fr, offset_lp, 2.5, 3.0, code))
    assert result["code"] == [float(best)]
    assert result["code"] != result["near_code"]
    assert max(abs(v) for v in result["flip_mv"]) == pytest.approx(
        worst(offset_fr, offset_lp, 2.5, 3.0, best), abs=0.6)


# ----------------------------------------------------------------------------
# Range edges
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("sign", [1, -1])
def test_raw_flip_at_the_range_edge_gives_no_figure(tmp_path, cosim_built, sign):
    result = search(tmp_path, offset_fr=f"{sign * 64.2}m", offset_lp=f"{sign * 64.2}m",
                    lsb_fr="2.5m", lsb_lp="2.5m")
    assert "raw_flip_mv" not in result
    assert "raw_flip" in result["out_of_range"]
    assert result["raw_out_of_range"] == [1.0]


@pytest.mark.parametrize("sign", [1, -1])
def test_raw_flip_just_inside_the_range_is_reported(tmp_path, cosim_built, sign):
    result = search(tmp_path, offset_fr=f"{sign * 62.3}m", offset_lp=f"{sign * 62.3}m",
                    lsb_fr="2.5m", lsb_lp="2.5m")
    assert result["raw_flip_mv"] == [pytest.approx(sign * 62.3, abs=0.6)]
    assert "raw_flip" not in result["out_of_range"]
    assert result["raw_out_of_range"] == [0.0]


def test_low_power_flip_beyond_its_range_gives_no_figure(tmp_path, cosim_built):
    # the full-rate code leaves 17.3 mV in low-power, beyond the +-16 mV range
    result = search(tmp_path, offset_fr="0.3m", offset_lp="17.3m", lsb_fr="2.5m", lsb_lp="3m")
    assert "lp_near_flip_mv" not in result
    assert "lp_near_flip" in result["out_of_range"]
    assert result["code"] == result["near_code"]
    assert "lp_flip_mv" not in result
    assert result["flip_mv"] == result["fr_flip_mv"]


def test_low_power_flip_just_inside_its_range_is_reported(tmp_path, cosim_built):
    result = search(tmp_path, offset_fr="0.3m", offset_lp="14.6m", lsb_fr="2.5m", lsb_lp="3m")
    assert result["lp_near_flip_mv"] == [pytest.approx(14.6, abs=0.6)]
    assert result["out_of_range"] == []


def test_offset_beyond_the_trim_range_gives_no_trimmed_flip(tmp_path, cosim_built):
    result = search(tmp_path, offset_fr="60m", offset_lp="60m", lsb_fr="2.5m", lsb_lp="2.5m")
    assert result["near_code"] == [15.0]
    assert "flip_mv" not in result
    assert {"fr_near_flip", "lp_flip", "fr_flip"} <= set(result["out_of_range"])


def test_inverted_channel_is_not_reported_as_trimmed(tmp_path, cosim_built):
    result = search(tmp_path, offset_fr="23.3m", offset_lp="23.3m", lsb_fr="2.5m", lsb_lp="2.5m",
                    polarity=-1)
    assert all(abs(value - 23.3) > 5.0 for value in result.get("raw_flip_mv", []))


def test_final_search_off_its_prediction_gives_no_figure(tmp_path, cosim_built):
    # The low-power step is 8 mV, not the 3.5 mV expected, so the flip at
    # the one code (1.3 mV) lies 9 mV from the -7.7 mV predicted, beyond the
    # +-8 mV of the final search.
    result = search(tmp_path, offset_fr="10.3m", offset_lp="17.3m", lsb_fr="2.5m", lsb_lp="8m")
    assert result["near_code"] == [4.0]
    assert result["lp_near_flip_mv"] == [pytest.approx(-14.7, abs=0.6)]
    assert result["code"] == [2.0]
    assert "lp_flip_mv" not in result
    assert "lp_flip" in result["out_of_range"]
    assert result["fr_flip_mv"] == [pytest.approx(5.3, abs=0.6)]
    assert result["flip_mv"] == result["fr_flip_mv"]


# ----------------------------------------------------------------------------
# Settling after reset and after each mode change
# ----------------------------------------------------------------------------
def symbol_window(symbols, first, count):
    """Start and end in seconds of count symbols from index first."""
    return symbols[first].start_ns * 1e-9, symbols[first + count - 1].end_ns * 1e-9


SETTLING_WINDOWS = {
    "reset": lambda extra: symbol_window(TRIM_PLAN, 0, SETTLE["reset"] + extra),
    "lp": lambda extra: symbol_window(LOW_POWER, 0, SETTLE["lp"] + extra),
    "fr": lambda extra: symbol_window(RETURN, 0, SETTLE["fr"] + extra),
}


# Each offset turns the first decision of the search that follows.
@pytest.mark.parametrize("event, disturb", [("reset", "-30m"), ("lp", "-30m"), ("fr", "30m")])
def test_settling_symbols_are_skipped(tmp_path, cosim_built, event, disturb):
    # A 30 mV offset in the settling symbols moves nothing; held one symbol
    # longer it moves the first search that follows.
    base = dict(offset_fr="10.3m", offset_lp="17.3m", lsb_fr="2.5m", lsb_lp="3m")
    clean = search(tmp_path, **base)
    assert clean["code"] != clean["near_code"]
    start, stop = SETTLING_WINDOWS[event](0)
    settling = search(tmp_path, **base, disturb=disturb, disturb_start=f"{start:.6g}",
                      disturb_stop=f"{stop:.6g}")
    assert settling == clean
    start, stop = SETTLING_WINDOWS[event](1)
    late = search(tmp_path, **base, disturb=disturb, disturb_start=f"{start:.6g}",
                  disturb_stop=f"{stop:.6g}")
    assert late != clean


def test_plan_counts_match_the_controller():
    package = (ROOT / "rtl" / "dhp_settle_pkg.sv").read_text()
    counts = {name.lower(): int(value) for name, value in
              re.findall(r"localparam int unsigned (\w+)_SETTLE\s*=\s*(\d+);", package)}
    assert counts == SETTLE
    controller = (ROOT / "rtl" / "dhp_trim_search.sv").read_text()
    parameters = {name: int(value) for name, value in
                  re.findall(r"parameter int (\w+)\s*=\s*(\d+)", controller)}
    assert parameters["RAW_STEPS"] == STEPS["raw"]
    assert parameters["FLIP_STEPS"] == STEPS["near"]
    assert parameters["FINAL_STEPS"] == STEPS["final"]
