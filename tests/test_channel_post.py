# ============================================================================
# test_channel_post.py   decision scoring on waveforms with known answers
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

import channel_post

CASES = Path(__file__).parent / "cases"
VDD = 1.8
HEADER = ("time v(xdut.int_p) v(xdut.int_n) v(xdut.vpre) v(strobe) v(dec) v(vdd) "
          "v(xdut.xlatch.out_p) v(xdut.xlatch.out_n)")
KEYS = ("time", "int_p", "int_n", "vpre", "strobe", "dec", "vdd", "arm_p", "arm_n")


def synthetic(symbols, diff_mv, decisions, droop_v, skip_strobe=(), no_split=()):
    """Piecewise waveforms: a strobe pulse and a held differential per symbol.

    During each strobe phase the StrongARM output on the losing side falls
    to 0 V, 0.3 ns after the strobe rises, unless the symbol is in no_split.
    """
    time = np.arange(0.0, 120e-9, 10e-12)
    vpre = np.full_like(time, 1.55)
    int_p = vpre.copy()
    int_n = vpre.copy()
    strobe = np.zeros_like(time)
    dec = np.zeros_like(time)
    arm_p = np.full_like(time, VDD)
    arm_n = np.full_like(time, VDD)
    start = 0.0
    for symbol, diff, decision, droop in zip(symbols, diff_mv, decisions, droop_v):
        window = (time >= start * 1e-9) & (time < symbol["end_ns"] * 1e-9)
        int_p[window] = 1.55 - droop + diff * 0.5e-3
        int_n[window] = 1.55 - droop - diff * 0.5e-3
        if symbol["index"] not in skip_strobe:
            strobe[(time >= symbol["strobe_ns"] * 1e-9) & (time < symbol["end_ns"] * 1e-9)] = VDD
            if symbol["index"] not in no_split:
                split = (time >= (symbol["strobe_ns"] + 0.3) * 1e-9) & (time < symbol["end_ns"] * 1e-9)
                (arm_n if decision else arm_p)[split] = 0.0
        dec[time >= symbol["end_ns"] * 1e-9 + 0.2e-9] = decision * VDD
        start = symbol["end_ns"]
    return {"time": time, "int_p": int_p, "int_n": int_n, "vpre": vpre,
            "strobe": strobe, "dec": dec, "vdd": np.full_like(time, VDD),
            "arm_p": arm_p, "arm_n": arm_n}


def write(path, waves):
    np.savetxt(path, np.column_stack([waves[k] for k in KEYS]), header=HEADER, comments="")


@pytest.fixture
def plan():
    return channel_post.read_plan(CASES / "short.bits")


def run(waves, symbols):
    return channel_post.figures(channel_post.score(waves, symbols))


def test_correct_decisions_known_figures(plan):
    bits = [s["bit"] for s in plan]
    diff = [8.0 if b else -8.0 for b in bits]
    diff[2] = -5.0                      # bit 0, so +5 mV signed
    result = run(synthetic(plan, diff, bits, [0.3, 0.3, 0.4, 0.2, 0.25]), plan)
    assert result["errors"] == 0
    assert result["fr_errors"] == 0
    assert result["fr_min_diff_mv"] == pytest.approx(5.0, abs=0.05)
    assert result["lp_min_diff_mv"] == pytest.approx(8.0, abs=0.05)
    assert result["fr_droop_v"] == pytest.approx(0.4, abs=1e-3)
    assert result["lp_droop_v"] == pytest.approx(0.25, abs=1e-3)


def test_worst_found_in_either_order(plan):
    bits = [s["bit"] for s in plan]
    for first, second in ((3.0, 9.0), (9.0, 3.0)):
        diff = [8.0, first, -second, 8.0, -8.0]
        result = run(synthetic(plan, diff, bits, [0.1, 0.5, 0.2, 0.1, 0.3]), plan)
        assert result["fr_min_diff_mv"] == pytest.approx(3.0, abs=0.05)
    for first, second in ((0.5, 0.2), (0.2, 0.5)):
        result = run(synthetic(plan, [8, 8, -8, 8, -8], bits, [0.1, first, second, 0.1, 0.1]), plan)
        assert result["fr_droop_v"] == pytest.approx(0.5, abs=1e-3)


def test_swapped_sign_counts_every_symbol_wrong(plan):
    bits = [s["bit"] for s in plan]
    flipped = [1 - b for b in bits]
    diff = [-8.0 if b else 8.0 for b in bits]
    result = run(synthetic(plan, diff, flipped, [0.3] * 5), plan)
    assert result["errors"] == 4        # the warm-up symbol is not counted
    assert result["fr_errors"] == 2
    assert result["fr_min_diff_mv"] == pytest.approx(-8.0, abs=0.05)


def test_missing_strobe_and_undecided_level_are_wrong(plan):
    bits = [s["bit"] for s in plan]
    diff = [8.0 if b else -8.0 for b in bits]
    waves = synthetic(plan, diff, bits, [0.3] * 5, skip_strobe=(1,))
    result = run(waves, plan)
    assert result["fr_errors"] == 1
    waves = synthetic(plan, diff, bits, [0.3] * 5)
    late = waves["time"] >= 100.5e-9
    waves["dec"][late] = 0.5 * VDD     # symbol 4 is never decided
    assert run(waves, plan)["errors"] == 1


def test_symbol_that_never_splits_is_no_decision(plan):
    bits = [s["bit"] for s in plan]
    diff = [8.0 if b else -8.0 for b in bits]
    # Symbol 2 repeats no bit, symbol 4 does; the SR latch would hold the
    # right level for symbol 4 if the StrongARM never split.
    held = list(bits)
    held[4] = held[3]
    waves = synthetic(plan, diff, held, [0.3] * 5, no_split=(4,))
    rows = channel_post.score(waves, plan)
    assert [r["split"] for r in rows] == [True, True, True, True, False]
    assert channel_post.figures(rows)["errors"] == 1
    half = synthetic(plan, diff, bits, [0.3] * 5)
    during = (half["time"] > 24.9e-9) & (half["time"] < 26.5e-9)
    half["arm_n"][during] = 0.5 * VDD  # symbol 1 stops halfway
    assert run(half, plan)["fr_errors"] == 1


def test_split_against_the_held_level_is_wrong(plan):
    bits = [s["bit"] for s in plan]
    diff = [8.0 if b else -8.0 for b in bits]
    waves = synthetic(plan, diff, bits, [0.3] * 5)
    during = (waves["time"] > 34.9e-9) & (waves["time"] < 36.5e-9)
    waves["arm_p"][during], waves["arm_n"][during] = VDD, 0.0   # symbol 2 split to 1
    assert run(waves, plan)["fr_errors"] == 1


def test_files_round_trip(tmp_path, plan, capsys):
    bits = [s["bit"] for s in plan]
    write(tmp_path / "channel.txt", synthetic(plan, [8, 8, -8, 8, -8], bits, [0.3] * 5))
    code = channel_post.main(["channel", "--dir", str(tmp_path), "--stim", str(CASES),
                              "--plan", "short"])
    out = capsys.readouterr().out
    assert code == 0
    assert "errors = 0" in out.splitlines()
    assert "fr_errors = 0" in out.splitlines()


def test_missing_and_garbled_inputs_fail(tmp_path, capsys):
    assert channel_post.main(["channel", "--dir", str(tmp_path), "--stim", str(CASES),
                              "--plan", "short"]) == 1
    assert "missing" in capsys.readouterr().err
    assert channel_post.main(["garbled", "--dir", str(CASES), "--stim", str(CASES),
                              "--plan", "short"]) == 1
    assert "garbled" in capsys.readouterr().err
    with pytest.raises(channel_post.InputError, match="garbled"):
        channel_post.read_plan(CASES / "garbled.bits")


def test_first_symbol_after_each_change(plan):
    bits = [s["bit"] for s in plan]
    # symbol 3 is the first low-power symbol; symbol 4, smaller, is not
    result = run(synthetic(plan, [6.0, 8.0, -8.0, 4.5, -2.0], bits, [0.3] * 5), plan)
    assert result["reset_first_diff_mv"] == pytest.approx(6.0, abs=0.05)
    assert result["lp_first_diff_mv"] == pytest.approx(4.5, abs=0.05)
    assert "fr_first_diff_mv" not in result


def test_smallest_first_symbol_in_either_order():
    changes = channel_post.read_plan(CASES / "changes.bits")
    bits = [s["bit"] for s in changes]
    for lp_pair, fr_pair in (((3.0, 7.0), (2.0, 9.0)), ((7.0, 3.0), (9.0, 2.0))):
        signed = [8.0, lp_pair[0], fr_pair[0], lp_pair[1], fr_pair[1]]
        diff = [value if bit else -value for value, bit in zip(signed, bits)]
        result = run(synthetic(changes, diff, bits, [0.3] * 5), changes)
        assert result["lp_first_diff_mv"] == pytest.approx(3.0, abs=0.05)
        assert result["fr_first_diff_mv"] == pytest.approx(2.0, abs=0.05)
    # a first symbol on the wrong side reads negative
    diff = [8.0, -5.0, -4.0, 7.0, -9.0]
    result = run(synthetic(changes, diff, bits, [0.3] * 5), changes)
    assert result["fr_first_diff_mv"] == pytest.approx(-4.0, abs=0.05)
    assert result["lp_first_diff_mv"] == pytest.approx(5.0, abs=0.05)


def test_run_shorter_than_plan_fails(tmp_path, plan):
    bits = [s["bit"] for s in plan]
    waves = synthetic(plan, [8, 8, -8, 8, -8], bits, [0.3] * 5)
    cut = waves["time"] < 90e-9
    short = {k: v[cut] for k, v in waves.items()}
    with pytest.raises(channel_post.InputError, match="ends before"):
        channel_post.score(short, plan)
