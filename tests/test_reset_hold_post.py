# ============================================================================
# test_reset_hold_post.py   reset hold scoring on waveforms with known answers
# ============================================================================

import subprocess
from pathlib import Path

import numpy as np
import pytest

import reset_hold_post
import stimulus
from channel_post import InputError, read_plan, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
VDD = 1.8
HEADER = ("time v(xdut.int_p) v(xdut.int_n) v(xdut.vpre) v(strobe) v(dec) v(vdd) "
          "v(xdut.xlatch.out_p) v(xdut.xlatch.out_n) v(rst_n)")
KEYS = ("time", "int_p", "int_n", "vpre", "strobe", "dec", "vdd", "arm_p", "arm_n", "rst_n")

RAMP_NS = 10.0
SETTLED_MV = [20.8, 21.5, 20.0, 20.3, 21.5, 21.6]


@pytest.fixture
def plan():
    return read_plan(CASES / "reset_hold.bits")


def synthetic(plan, correlation_mv, delay_ns=0.0, ramp_ns=None, decisions=None, release_ns=None):
    """A run whose reset is released at 5.125 ns plus delay_ns and whose
    symbols follow it. Each symbol's signed correlation (mV, positive on the
    side of its bit) is held from its strobe to its end; before the strobe
    the integrator reads the opposite sign, so a read at the wrong edge is
    caught. The StrongARM splits for the given decision (the bit unless
    told) and the SR latch shows it after the symbol. The supply ramps from
    0 V over ramp_ns, or stands at VDD from time zero."""
    release_ns = stimulus.RESET_RELEASE_NS + 0.025 + delay_ns if release_ns is None else release_ns
    stop_ns = plan[-1]["end_ns"] + delay_ns + 2.0
    time = np.arange(0.0, stop_ns * 1e-9, 10e-12)
    vdd = np.full_like(time, VDD) if ramp_ns is None else np.clip(time / (ramp_ns * 1e-9), 0, 1) * VDD
    int_p = np.full_like(time, 1.5)
    int_n = np.full_like(time, 1.5)
    strobe = np.zeros_like(time)
    dec = np.zeros_like(time)
    arm_p = np.full_like(time, VDD)
    arm_n = np.full_like(time, VDD)
    rst_n = np.where(time >= release_ns * 1e-9, VDD, 0.0)
    decisions = [s["bit"] for s in plan] if decisions is None else decisions
    start = plan[0]["end_ns"] - stimulus.symbol_ns("fr") + delay_ns
    for symbol, value, decision in zip(plan, correlation_mv, decisions):
        strobe_ns = symbol["strobe_ns"] + delay_ns
        end_ns = symbol["end_ns"] + delay_ns
        diff = (1 if symbol["bit"] else -1) * value * 1e-3
        window = (time >= start * 1e-9) & (time < strobe_ns * 1e-9)
        held = (time >= strobe_ns * 1e-9) & (time < end_ns * 1e-9)
        int_p[window], int_n[window] = 1.5 - diff / 2, 1.5 + diff / 2
        int_p[held], int_n[held] = 1.5 + diff / 2, 1.5 - diff / 2
        strobe[held] = VDD
        split = (time >= (strobe_ns + 0.3) * 1e-9) & (time < end_ns * 1e-9)
        (arm_n if decision else arm_p)[split] = 0.0
        dec[time >= (end_ns + 0.2) * 1e-9] = decision * VDD
        start = end_ns
    return {"time": time, "int_p": int_p, "int_n": int_n, "vpre": np.full_like(time, 1.55),
            "strobe": strobe, "dec": dec, "vdd": vdd, "arm_p": arm_p, "arm_n": arm_n,
            "rst_n": rst_n}


def write(path, waves):
    np.savetxt(path, np.column_stack([waves[k] for k in KEYS]), header=HEADER, comments="")


def run(plan, correlation_mv, delay_ns=106.0, **options):
    settled = synthetic(plan, SETTLED_MV)
    held = synthetic(plan, correlation_mv, delay_ns=delay_ns, ramp_ns=RAMP_NS, **options)
    rows, delay = reset_hold_post.readings(held, settled, plan)
    return reset_hold_post.figures(rows), delay


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_settled_run_has_no_unsettled_symbol(plan):
    result, delay = run(plan, SETTLED_MV)
    assert delay == 106.0
    assert result["wrong_decisions"] == 0
    assert result["unsettled_symbols"] == 0
    assert result["worst_ratio"] == pytest.approx(1.0, abs=1e-6)


def test_known_counts_and_worst_ratio(plan):
    # the reset symbols are far off and not counted; 0.85 lies outside the
    # band, 1.05 inside
    correlation = [0.3 * v for v in SETTLED_MV[:2]] + [SETTLED_MV[2], 0.85 * SETTLED_MV[3],
                                                       1.05 * SETTLED_MV[4], SETTLED_MV[5]]
    result, _ = run(plan, correlation)
    assert result["wrong_decisions"] == 0
    assert result["unsettled_symbols"] == 1
    assert result["worst_symbol"] == 3
    assert result["worst_ratio"] == pytest.approx(0.85, abs=1e-3)
    assert result["worst_corr_mv"] == pytest.approx(0.85 * SETTLED_MV[3], abs=0.01)
    assert result["worst_settled_mv"] == pytest.approx(SETTLED_MV[3], abs=0.01)


def test_band_edges(plan):
    inside = SETTLED_MV[:3] + [0.91 * SETTLED_MV[3], 1.09 * SETTLED_MV[4], SETTLED_MV[5]]
    assert run(plan, inside)[0]["unsettled_symbols"] == 0
    outside = SETTLED_MV[:3] + [0.89 * SETTLED_MV[3], 1.11 * SETTLED_MV[4], SETTLED_MV[5]]
    assert run(plan, outside)[0]["unsettled_symbols"] == 2


def test_worst_found_in_either_order(plan):
    for first, second in ((0.8, 1.3), (1.3, 0.8)):
        correlation = SETTLED_MV[:3] + [first * SETTLED_MV[3], second * SETTLED_MV[4], SETTLED_MV[5]]
        result, _ = run(plan, correlation)
        assert result["worst_ratio"] == pytest.approx(1.3, abs=1e-3)
        assert result["worst_symbol"] == (3 if first == 1.3 else 4)
        assert result["unsettled_symbols"] == 2


def test_wrong_sign_is_a_wrong_and_unsettled_symbol(plan):
    correlation = SETTLED_MV[:4] + [-SETTLED_MV[4], SETTLED_MV[5]]
    decisions = [s["bit"] for s in plan]
    decisions[4] = 1 - decisions[4]
    result, _ = run(plan, correlation, decisions=decisions)
    assert result["wrong_decisions"] == 1
    assert result["unsettled_symbols"] == 1
    assert result["worst_ratio"] == pytest.approx(-1.0, abs=1e-3)


def test_wrong_decision_inside_the_band_is_counted(plan):
    decisions = [s["bit"] for s in plan]
    decisions[2] = 1 - decisions[2]
    result, _ = run(plan, SETTLED_MV, decisions=decisions)
    assert result["wrong_decisions"] == 1
    assert result["unsettled_symbols"] == 0


def test_release_after_ramp_and_delay_from_files(tmp_path, plan, capsys):
    write(tmp_path / "reset_hold_settled.txt", synthetic(plan, SETTLED_MV))
    write(tmp_path / "reset_hold.txt", synthetic(plan, SETTLED_MV, delay_ns=306.0, ramp_ns=RAMP_NS))
    code = reset_hold_post.main(["--dir", str(tmp_path), "--stim", str(CASES)])
    lines = capsys.readouterr().out.splitlines()
    assert code == 0
    release = next(float(line.split("=")[1]) for line in lines if line.startswith("release_after_ramp_ns"))
    assert release == pytest.approx(306.0 + stimulus.RESET_RELEASE_NS + 0.025 - RAMP_NS, abs=0.02)
    assert "plan_delay_ns = 306" in lines
    assert "unsettled_symbols = 0" in lines


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_release_off_the_clock_fails(plan):
    settled = synthetic(plan, SETTLED_MV)
    held = synthetic(plan, SETTLED_MV, delay_ns=107.0, ramp_ns=RAMP_NS)
    with pytest.raises(InputError, match="whole number"):
        reset_hold_post.readings(held, settled, plan)


def test_reset_never_released_fails(plan):
    settled = synthetic(plan, SETTLED_MV)
    held = synthetic(plan, SETTLED_MV, delay_ns=106.0, release_ns=1e6)
    with pytest.raises(InputError, match="never rises"):
        reset_hold_post.readings(held, settled, plan)


def test_reference_that_does_not_correlate_fails(plan):
    settled = synthetic(plan, SETTLED_MV[:4] + [-1.0, SETTLED_MV[5]])
    held = synthetic(plan, SETTLED_MV, delay_ns=106.0, ramp_ns=RAMP_NS)
    rows, _ = reset_hold_post.readings(held, settled, plan)
    with pytest.raises(InputError, match="does not correlate"):
        reset_hold_post.figures(rows)


def test_run_shorter_than_plan_fails(plan):
    settled = synthetic(plan, SETTLED_MV)
    held = synthetic(plan, SETTLED_MV, delay_ns=106.0, ramp_ns=RAMP_NS)
    cut = held["time"] < 160e-9
    with pytest.raises(InputError, match="ends before|no strobe"):
        reset_hold_post.readings({k: v[cut] for k, v in held.items()}, settled, plan)


def test_missing_and_garbled_files_fail(tmp_path, plan, capsys):
    assert reset_hold_post.main(["--dir", str(tmp_path), "--stim", str(CASES)]) == 1
    assert "missing" in capsys.readouterr().err
    write(tmp_path / "reset_hold_settled.txt", synthetic(plan, SETTLED_MV))
    (tmp_path / "reset_hold.txt").write_text((CASES / "reset_hold_garbled.txt").read_text())
    assert reset_hold_post.main(["--dir", str(tmp_path), "--stim", str(CASES)]) == 1
    assert "garbled" in capsys.readouterr().err
    # the channel bench's columns lack rst_n
    (tmp_path / "reset_hold.txt").write_text((CASES / "garbled.txt").read_text())
    assert reset_hold_post.main(["--dir", str(tmp_path), "--stim", str(CASES)]) == 1


# ----------------------------------------------------------------------------
# Sweep of thold
# ----------------------------------------------------------------------------

def test_hold_values():
    assert reset_hold_post.hold_ns("0.1u") == pytest.approx(100.0)
    assert reset_hold_post.hold_ns("1.5u") == pytest.approx(1500.0)
    assert reset_hold_post.hold_ns("300n") == pytest.approx(300.0)
    assert reset_hold_post.hold_ns("2e-6") == pytest.approx(2000.0)
    with pytest.raises(InputError):
        reset_hold_post.hold_ns("long")


def points(unsettled):
    return {hold: {"unsettled_symbols": count, "wrong_decisions": 0, "worst_ratio": 1.0}
            for hold, count in unsettled.items()}


def test_shortest_hold_stays_settled_in_either_order():
    counts = {100: 18, 300: 5, 600: 0, 1000: 0, 1500: 2, 2000: 0, 3000: 0}
    assert reset_hold_post.shortest_hold(points(counts)) == 2000
    assert reset_hold_post.shortest_hold(points(dict(reversed(list(counts.items()))))) == 2000
    assert reset_hold_post.shortest_hold(points({100: 3, 300: 0, 600: 0})) == 300
    assert reset_hold_post.shortest_hold(points({100: 3, 300: 1})) is None


def test_wrong_decision_is_not_settled():
    grid = points({100: 0, 300: 0, 600: 0})
    grid[100]["wrong_decisions"] = 1
    assert reset_hold_post.shortest_hold(grid) == 300


def test_hold_missing_its_figure_fails():
    grid = points({100: 3, 300: 0})
    del grid[300]["unsettled_symbols"]
    with pytest.raises(InputError, match="no unsettled_symbols"):
        reset_hold_post.shortest_hold(grid)


def write_grid(run, corner, counts):
    for hold, count in counts.items():
        folder = run / "spec" / "reset_hold" / f"{corner}_thold_{hold}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(
            f"symbol   2 valid  bit 0 dec 0 correlation 20.00 mV settled 20.00 mV\n"
            f"wrong_decisions = 0\nunsettled_symbols = {count}\nworst_ratio = 0.95\n")


def test_grid_from_post_logs(tmp_path, capsys):
    write_grid(tmp_path, "ss", {"0.1u": 18, "0.3u": 4, "1u": 0, "2u": 0})
    write_grid(tmp_path, "ff", {"0.1u": 18, "0.3u": 0, "1u": 0, "2u": 0})
    write_grid(tmp_path, "tt", {"0.1u": 18, "1u": 1, "2u": 0})
    # tt settles only at its last hold, so the grid gives it no figure
    assert reset_hold_post.main(["--grid", str(tmp_path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert "ss_hold_ns = 1000" in lines
    assert "ff_hold_ns = 300" in lines
    assert not any(line.startswith("tt_hold_ns =") for line in lines)
    assert "tt_hold_ns: not settled within the grid, no figure" in lines


def test_grid_joins_runs_and_refuses_a_repeated_hold(tmp_path, capsys):
    write_grid(tmp_path / "short", "ss", {"0.1u": 18, "1u": 2, "2u": 0})
    write_grid(tmp_path / "long", "ss", {"4u": 0, "6u": 0})
    assert reset_hold_post.main(["--grid", str(tmp_path / "short"), str(tmp_path / "long")]) == 0
    assert "ss_hold_ns = 2000" in capsys.readouterr().out.splitlines()
    write_grid(tmp_path / "again", "ss", {"2u": 0})
    assert reset_hold_post.main(["--grid", str(tmp_path / "short"), str(tmp_path / "again")]) == 1
    assert "more than one run" in capsys.readouterr().err


def test_grid_with_missing_or_garbled_log_fails(tmp_path, capsys):
    assert reset_hold_post.main(["--grid", str(tmp_path)]) == 1
    assert "no reset_hold run" in capsys.readouterr().err
    write_grid(tmp_path, "tt", {"0.1u": 18, "1u": 0, "2u": 0})
    (tmp_path / "spec" / "reset_hold" / "tt_thold_1u" / "post.log").unlink()
    assert reset_hold_post.main(["--grid", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err
    garbled = tmp_path / "spec" / "reset_hold" / "tt_thold_1u" / "post.log"
    garbled.write_text((CASES / "reset_hold_garbled_post.log").read_text())
    assert reset_hold_post.main(["--grid", str(tmp_path)]) == 1
    assert "garbled" in capsys.readouterr().err


def test_failed_post_leaves_a_hold_without_figures(tmp_path, capsys):
    write_grid(tmp_path, "tt", {"0.1u": 18, "1u": 0, "2u": 0})
    (tmp_path / "spec" / "reset_hold" / "tt_thold_1u" / "post.log").write_text(
        "reset_hold: waveform file reset_hold.txt is missing\n")
    assert reset_hold_post.main(["--grid", str(tmp_path)]) == 1
    assert "no unsettled_symbols" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Delayed plan in ngspice
# ----------------------------------------------------------------------------

def delayed_sources(tmp_path, earliest):
    symbols = stimulus.plan(stimulus.PLANS["reset_hold"])
    include = tmp_path / "reset_hold.inc"
    include.write_text(stimulus.include_text(symbols, release_after="release_earliest"))
    deck = tmp_path / "delay.sp"
    deck.write_text((CASES / "reset_hold_delay.sp").read_text()
                    .replace("@EARLIEST@", earliest).replace("@INCLUDE@", str(include)))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    columns = {"rst_n": "v(rst_n)", "tpl": "v(tpl_src_p)", "rx": "v(rx_src_p)", "bits": "v(bits)",
               "mode": "v(mode)"}
    time, found = read_wrdata(tmp_path / "delay.txt", columns.values())
    return symbols, {"time": time, **{key: found[name] for key, name in columns.items()}}


@pytest.mark.parametrize("earliest, delay_ns", [("0", 0.0), ("110n", 106.0), ("111.2n", 108.0)])
def test_plan_waits_whole_periods_for_the_release(tmp_path, earliest, delay_ns):
    symbols, waves = delayed_sources(tmp_path, earliest)
    release = reset_hold_post.rising_ns(waves, "rst_n", 0.9)
    assert release == pytest.approx(stimulus.RESET_RELEASE_NS + 0.025 + delay_ns, abs=0.01)
    assert waves["time"][-1] * 1e9 == pytest.approx(symbols[-1].end_ns + 1.0 + delay_ns, abs=0.01)
    assert np.all(waves["mode"] == pytest.approx(1.8))
    for symbol in (symbols[0], symbols[7]):
        centre = (symbol.centre_ns + delay_ns) * 1e-9
        window = np.abs(waves["time"] - centre) < 0.5e-9
        peak = waves["time"][window][np.argmax(waves["tpl"][window])]
        assert peak == pytest.approx(centre, abs=0.03e-9)
        assert np.max(waves["tpl"][window]) == pytest.approx(0.1, abs=1e-3)
        sign = 1 if symbol.bit else -1
        assert np.interp(centre, waves["time"], waves["rx"]) == pytest.approx(0.01 * sign, abs=1e-4)
    before = waves["time"] < (symbols[0].start_ns + delay_ns - 0.5) * 1e-9
    assert np.max(np.abs(waves["tpl"][before])) < 1e-6
