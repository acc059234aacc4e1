# ============================================================================
# test_mode_settle_post.py   settling counts on waveforms with known answers
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

import mode_settle_post
from channel_post import InputError, read_plan

CASES = Path(__file__).parent / "cases"
VDD = 1.8
HEADER = "time v(xdut.int_p) v(xdut.int_n) v(xdut.out_p) v(xdut.out_n) v(strobe) v(vdd)"
KEYS = ("time", "int_p", "int_n", "out_p", "out_n", "strobe", "vdd")

FR_MV = 20.0
LP_MV = 40.0
FR_OFFSET_MV = 4.0
LP_OFFSET_MV = 12.0


@pytest.fixture
def plan():
    return read_plan(CASES / "mode_settle.bits")


def settled(plan):
    """Settled correlation (signed, mV) and boundary offset (mV) per symbol."""
    correlation = [FR_MV if s["mode"] == "fr" else LP_MV for s in plan]
    offset = [FR_OFFSET_MV if s["mode"] == "fr" else LP_OFFSET_MV for s in plan]
    return correlation, offset


def position(plan, group, n):
    """Plan index of the n-th (1-based) symbol of a mode's run."""
    groups = ("lp", "lp_ref") if group == "lp" else ("fr",)
    return [s["index"] for s in plan if s["group"] in groups][n - 1]


def synthetic(plan, correlation, offset):
    """The integrator holds each symbol's differential from its strobe until
    the next reset and reads the opposite sign before the strobe, so a read
    at the wrong edge or with the sign swapped is caught. The multiplier
    output offset steps at each symbol end and reads 30 mV during each
    window, so only the read at the boundary gives the plan's level."""
    time = np.arange(0.0, (plan[-1]["end_ns"] + 2.0) * 1e-9, 20e-12)
    int_p = np.full_like(time, 1.5)
    int_n = np.full_like(time, 1.5)
    out_p = np.full_like(time, 1.4)
    out_n = np.full_like(time, 1.4)
    strobe = np.zeros_like(time)
    start = 0.0
    for symbol, value, step in zip(plan, correlation, offset):
        sign = 1 if symbol["bit"] else -1
        diff = sign * value * 1e-3
        window = (time >= start * 1e-9) & (time < symbol["strobe_ns"] * 1e-9)
        held = (time >= symbol["strobe_ns"] * 1e-9) & (time < symbol["end_ns"] * 1e-9)
        int_p[window], int_n[window] = 1.5 - diff, 1.5 + diff
        int_p[held], int_n[held] = 1.5 + diff / 2, 1.5 - diff / 2
        strobe[held] = VDD
        inside = (time >= (start + 0.5) * 1e-9) & (time < (symbol["end_ns"] - 1.0) * 1e-9)
        out_p[inside] = 1.4 + 15e-3
        out_n[inside] = 1.4 - 15e-3
        edge = (time >= (symbol["end_ns"] - 1.0) * 1e-9) & (time < symbol["end_ns"] * 1e-9 + 0.5e-9)
        out_p[edge] = 1.4 + step * 0.5e-3
        out_n[edge] = 1.4 - step * 0.5e-3
        start = symbol["end_ns"]
    return {"time": time, "int_p": int_p, "int_n": int_n, "out_p": out_p, "out_n": out_n,
            "strobe": strobe, "vdd": np.full_like(time, VDD)}


def run(plan, correlation, offset):
    result, unsettled = mode_settle_post.figures(
        mode_settle_post.readings(synthetic(plan, correlation, offset), plan))
    assert not unsettled
    return result


def test_settled_channel_needs_no_symbol(plan):
    result = run(plan, *settled(plan))
    for mode in ("lp", "fr"):
        assert result[f"{mode}_settle_symbols"] == 0
    assert result["lp_settled_corr_mv"] == pytest.approx(LP_MV, abs=0.01)
    assert result["fr_settled_corr_mv"] == pytest.approx(FR_MV, abs=0.01)
    assert result["lp_final_offset_mv"] == pytest.approx(LP_OFFSET_MV, abs=0.01)
    assert result["fr_final_offset_mv"] == pytest.approx(FR_OFFSET_MV, abs=0.01)


def test_known_counts_in_each_direction(plan):
    correlation, offset = settled(plan)
    correlation[position(plan, "lp", 1)] = 2 * LP_MV
    correlation[position(plan, "lp", 2)] = 1.08 * LP_MV           # inside 10%
    offset[position(plan, "lp", 1)] = LP_OFFSET_MV + 5.0
    offset[position(plan, "lp", 3)] = LP_OFFSET_MV - 0.6          # outside 0.5 mV
    correlation[position(plan, "fr", 1)] = 3.0
    correlation[position(plan, "fr", 4)] = 1.12 * FR_MV           # outside 10%
    offset[position(plan, "fr", 2)] = FR_OFFSET_MV + 0.4          # inside 0.5 mV
    result = run(plan, correlation, offset)
    assert result["lp_corr_settle_symbols"] == 1
    assert result["lp_offset_settle_symbols"] == 3
    assert result["lp_settle_symbols"] == 3
    assert result["fr_corr_settle_symbols"] == 4
    assert result["fr_offset_settle_symbols"] == 0
    assert result["fr_settle_symbols"] == 4
    assert result["fr_first_corr_mv"] == pytest.approx(3.0, abs=0.01)


def test_settling_is_the_later_of_the_two_in_either_order(plan):
    for corr_at, offset_at in ((2, 5), (5, 2)):
        correlation, offset = settled(plan)
        correlation[position(plan, "fr", corr_at)] = 0.5 * FR_MV
        offset[position(plan, "fr", offset_at)] = FR_OFFSET_MV + 3.0
        result = run(plan, correlation, offset)
        assert result["fr_settle_symbols"] == 5
        assert result["fr_corr_settle_symbols"] == corr_at
        assert result["fr_offset_settle_symbols"] == offset_at


def test_wrong_sign_symbol_is_outside(plan):
    correlation, offset = settled(plan)
    correlation[position(plan, "lp", 2)] = -LP_MV
    assert run(plan, correlation, offset)["lp_corr_settle_symbols"] == 2


def test_unsettled_at_the_last_symbol_gives_no_figure(plan, tmp_path, capsys):
    correlation, offset = settled(plan)
    last = position(plan, "fr", 16)
    offset[last] = FR_OFFSET_MV + 1.0
    correlation[position(plan, "lp", 2)] = 2 * LP_MV
    rows = mode_settle_post.readings(synthetic(plan, correlation, offset), plan)
    result, unsettled = mode_settle_post.figures(rows)
    assert unsettled == ["fr_offset_settle_symbols", "fr_settle_symbols"]
    assert "fr_settle_symbols" not in result
    assert "fr_offset_settle_symbols" not in result
    assert result["fr_corr_settle_symbols"] == 0
    assert result["lp_settle_symbols"] == 2
    write(tmp_path / "mode_settle.txt", synthetic(plan, correlation, offset))
    assert mode_settle_post.main(["--dir", str(tmp_path), "--stim", str(CASES)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert not any(line.startswith("fr_settle_symbols =") for line in lines)
    assert "fr_settle_symbols: not settled by the last symbol of the run, no figure" in lines


def test_reference_without_correlation_fails(plan):
    correlation, offset = settled(plan)
    for symbol in plan:
        if symbol["group"] == "lp_ref":
            correlation[symbol["index"]] = -LP_MV
    with pytest.raises(InputError, match="do not correlate"):
        run(plan, correlation, offset)


def test_missing_strobe_fails(plan):
    waves = synthetic(plan, *settled(plan))
    symbol = plan[position(plan, "fr", 3)]
    waves["strobe"][(waves["time"] >= (symbol["strobe_ns"] - 0.1) * 1e-9)
                    & (waves["time"] < symbol["end_ns"] * 1e-9)] = 0.0
    with pytest.raises(InputError, match="no strobe"):
        mode_settle_post.readings(waves, plan)


def write(path, waves):
    np.savetxt(path, np.column_stack([waves[k] for k in KEYS]), header=HEADER, comments="")


def test_files_round_trip(tmp_path, plan, capsys):
    write(tmp_path / "mode_settle.txt", synthetic(plan, *settled(plan)))
    assert mode_settle_post.main(["--dir", str(tmp_path), "--stim", str(CASES)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "lp_settle_symbols = 0" in lines
    assert "fr_settle_symbols = 0" in lines


def test_missing_garbled_and_short_inputs_fail(tmp_path, plan, capsys):
    assert mode_settle_post.main(["--dir", str(tmp_path), "--stim", str(CASES)]) == 1
    assert "missing" in capsys.readouterr().err
    (tmp_path / "mode_settle.txt").write_text(HEADER + "\n0 1 2 x\n")
    assert mode_settle_post.main(["--dir", str(tmp_path), "--stim", str(CASES)]) == 1
    assert "garbled" in capsys.readouterr().err
    waves = synthetic(plan, *settled(plan))
    write(tmp_path / "mode_settle.txt", {k: v[waves["time"] < 400e-9] for k, v in waves.items()})
    assert mode_settle_post.main(["--dir", str(tmp_path), "--stim", str(CASES)]) == 1
    assert "no strobe near 408.56 ns" in capsys.readouterr().err
    write(tmp_path / "mode_settle.txt", {k: v[waves["time"] < 616.0e-9] for k, v in waves.items()})
    assert mode_settle_post.main(["--dir", str(tmp_path), "--stim", str(CASES)]) == 1
    assert "ends before" in capsys.readouterr().err
    waves.pop("out_n")
    np.savetxt(tmp_path / "mode_settle.txt",
               np.column_stack([waves[k] for k in KEYS if k != "out_n"]),
               header=HEADER.replace(" v(xdut.out_n)", ""), comments="")
    assert mode_settle_post.main(["--dir", str(tmp_path), "--stim", str(CASES)]) == 1
    assert "lacks v(xdut.out_n)" in capsys.readouterr().err
