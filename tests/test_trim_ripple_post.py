# ============================================================================
# test_trim_ripple_post.py   ripple-moved trim charge on known waveforms
# ============================================================================

import numpy as np
import pytest

import channel_post
import trim_ripple_post
from stimulus import PLANS, TRIM_RIPPLE_BITS, bits_text, plan

VDD = 1.8
HEADER = "time v(xdut.int_p) v(xdut.int_n) v(xrip.int_p) v(xrip.int_n) v(strobe) v(vdd)"
KEYS = ("time", "flat_p", "flat_n", "ripple_p", "ripple_n", "strobe", "vdd")
SIGNAL = {"fr": 32.0, "lp": 16.0}
OFFSETS = {"fr_pos": 60.0, "fr_neg": -58.0, "lp_pos": 30.0, "lp_neg": -31.0}


@pytest.fixture
def symbols(tmp_path):
    path = tmp_path / "trim_ripple.bits"
    path.write_text(bits_text(plan(PLANS["trim_ripple"], bits=TRIM_RIPPLE_BITS)))
    return channel_post.read_plan(path)


def synthetic(symbols, signal_mv, moved_mv):
    """Held differentials per symbol: the signal in gain groups, the code's
    offset in code groups, and the rippled channel off by moved_mv[index]."""
    time = np.arange(0.0, 350e-9, 20e-12)
    waves = {key: np.full_like(time, 1.5) for key in KEYS[1:]}
    waves["time"] = time
    waves["strobe"] = np.zeros_like(time)
    waves["vdd"] = np.full_like(time, VDD)
    start = 0.0
    for symbol in symbols:
        window = (time >= start * 1e-9) & (time < symbol["end_ns"] * 1e-9)
        if symbol["group"] in OFFSETS:
            flat = OFFSETS[symbol["group"]]
        else:
            flat = signal_mv[symbol["mode"]] * (1 if symbol["bit"] else -1)
        ripple = flat + moved_mv.get(symbol["index"], 0.0)
        waves["flat_p"][window] += 0.5e-3 * flat
        waves["flat_n"][window] -= 0.5e-3 * flat
        waves["ripple_p"][window] += 0.5e-3 * ripple
        waves["ripple_n"][window] -= 0.5e-3 * ripple
        strobe = (time >= symbol["strobe_ns"] * 1e-9) & (time < symbol["end_ns"] * 1e-9)
        waves["strobe"][strobe] = VDD
        start = symbol["end_ns"]
    return waves


def write(path, waves):
    np.savetxt(path, np.column_stack([waves[k] for k in KEYS]), header=HEADER, comments="")


def result(symbols, signal, moved):
    rows = trim_ripple_post.differentials(synthetic(symbols, signal, moved), symbols)
    return trim_ripple_post.figures(rows)


def index_of(symbols, group, nth=0):
    return [s["index"] for s in symbols if s["group"] == group][nth]


def test_known_offsets_and_moved_charge(symbols):
    # 1.6 mV at the integrator is 1 mV received in full-rate (32 mV for 20)
    moved = {index_of(symbols, "fr_pos", 1): 1.6, index_of(symbols, "lp_neg"): -1.2}
    figures = result(symbols, SIGNAL, moved)
    assert figures["fr_signal_mv"] == pytest.approx(32.0, abs=0.01)
    assert figures["lp_signal_mv"] == pytest.approx(16.0, abs=0.01)
    assert figures["fr_pos_offset_mv"] == pytest.approx(37.5, abs=0.01)
    assert figures["lp_neg_offset_mv"] == pytest.approx(-38.75, abs=0.01)
    assert figures["fr_moved_mv"] == pytest.approx(1.0, abs=0.01)
    assert figures["lp_moved_mv"] == pytest.approx(1.5, abs=0.01)
    assert figures["moved_mv"] == pytest.approx(1.5, abs=0.01)


def test_no_ripple_moves_nothing(symbols):
    assert result(symbols, SIGNAL, {})["moved_mv"] == pytest.approx(0.0, abs=1e-6)


def test_ripple_on_the_signal_is_not_trim_charge(symbols):
    moved = {index_of(symbols, "fr_gain"): 5.0, index_of(symbols, "lp_gain", 1): -5.0}
    assert result(symbols, SIGNAL, moved)["moved_mv"] == pytest.approx(0.0, abs=1e-6)


def test_worst_found_in_either_order(symbols):
    pos, neg = index_of(symbols, "fr_pos"), index_of(symbols, "fr_neg", 1)
    for first, second in ((0.8, -3.2), (-3.2, 0.8)):
        figures = result(symbols, SIGNAL, {pos: first, neg: second})
        assert figures["fr_moved_mv"] == pytest.approx(2.0, abs=0.01)
    pos, neg = index_of(symbols, "lp_pos"), index_of(symbols, "lp_neg")
    for first, second in ((2.4, 0.8), (0.8, 2.4)):
        figures = result(symbols, SIGNAL, {pos: first, neg: second})
        assert figures["lp_moved_mv"] == pytest.approx(3.0, abs=0.01)
        assert figures["moved_mv"] == pytest.approx(3.0, abs=0.01)


def test_swapped_signal_sign_fails(symbols):
    with pytest.raises(channel_post.InputError, match="too small"):
        result(symbols, {"fr": -32.0, "lp": 16.0}, {})


def test_files_round_trip(tmp_path, symbols, capsys):
    write(tmp_path / "trim_ripple.txt", synthetic(symbols, SIGNAL, {index_of(symbols, "fr_neg"): 3.2}))
    assert trim_ripple_post.main(["--dir", str(tmp_path), "--stim", str(tmp_path)]) == 0
    assert "moved_mv = 2" in capsys.readouterr().out.splitlines()


def test_missing_and_garbled_inputs_fail(tmp_path, symbols, capsys):
    assert trim_ripple_post.main(["--dir", str(tmp_path), "--stim", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err
    (tmp_path / "trim_ripple.txt").write_text(HEADER + "\n0 1 1 1 1 0\n")
    assert trim_ripple_post.main(["--dir", str(tmp_path), "--stim", str(tmp_path)]) == 1
    assert "garbled" in capsys.readouterr().err


def test_missing_strobe_fails(symbols):
    waves = synthetic(symbols, SIGNAL, {})
    waves["strobe"][(waves["time"] > 296e-9) & (waves["time"] < 306e-9)] = 0.0
    with pytest.raises(channel_post.InputError, match="no strobe"):
        trim_ripple_post.differentials(waves, symbols)
