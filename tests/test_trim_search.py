# ============================================================================
# test_trim_search.py    trim controller against an ideal comparator
# ============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "trim_search_ideal.sp"
STOP_NS = 740


def search(tmp_path, **params):
    text = DECK.read_text().replace("@ROOT@", str(ROOT)).replace("@STOP@", f"{STOP_NS}n")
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
    return figures


@pytest.fixture(scope="module")
def cosim_built():
    for name in ("dhp_seq_cosim.so", "dhp_trim_search_cosim.so"):
        if not (ROOT / "build" / "cosim" / name).is_file():
            pytest.fail(f"build/cosim/{name} is missing: run make cosim")


def test_known_offset_and_lsb(tmp_path, cosim_built):
    result = search(tmp_path, offset_fr="23.3m", offset_lp="23.3m", lsb_fr="7m", lsb_lp="6m")
    assert result["raw_flip_mv"][0] == pytest.approx(23.3, abs=0.5)
    assert result["code"] == [3.0]
    assert result["fr_flip_mv"][0] == pytest.approx(23.3 - 21.0, abs=0.6)
    assert result["lp_flip_mv"][0] == pytest.approx(23.3 - 18.0, abs=0.6)
    assert result["flip_mv"] == [result["fr_flip_mv"][0], result["lp_flip_mv"][0]]
    assert result["fr_lsb_mv"][0] == pytest.approx(7.0, abs=0.8)
    assert result["lp_lsb_mv"][0] == pytest.approx(6.0, abs=0.8)


def test_negative_offset_takes_a_negative_code(tmp_path, cosim_built):
    result = search(tmp_path, offset_fr="-40m", offset_lp="-40m")
    assert result["raw_flip_mv"][0] == pytest.approx(-40.0, abs=0.5)
    assert result["code"] == [-6.0]
    assert result["fr_flip_mv"][0] == pytest.approx(2.0, abs=0.6)


def test_nearest_code_is_kept_on_either_side(tmp_path, cosim_built):
    # 4.6 LSB rounds up; 4.4 LSB rounds down
    assert search(tmp_path, offset_fr="32.2m", offset_lp="32.2m")["code"] == [5.0]
    assert search(tmp_path, offset_fr="30.8m", offset_lp="30.8m")["code"] == [4.0]


def test_out_of_range_offset_reports_the_bound(tmp_path, cosim_built):
    result = search(tmp_path, offset_fr="150m", offset_lp="150m")
    assert result["code"] == [15.0]
    assert result["raw_flip_mv"][0] > 127.0
    assert result["fr_flip_mv"][0] > 15.0


def test_inverted_channel_is_not_reported_as_trimmed(tmp_path, cosim_built):
    result = search(tmp_path, offset_fr="23.3m", offset_lp="23.3m", polarity=-1)
    assert abs(result["raw_flip_mv"][0] - 23.3) > 5.0
