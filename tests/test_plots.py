# ============================================================================
# test_plots.py          data reading of the datasheet plot script
# ============================================================================

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import plots                           # noqa: E402

CASES = ROOT / "tests" / "cases" / "plots"


def sample_logs(tmp_path, bench, values):
    """One run.log a sample, as the sign-off lays them out."""
    for (corner, seed), text in values.items():
        folder = tmp_path / bench / f"{corner}_sample_{seed}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    return tmp_path / bench


# ----------------------------------------------------------------------------
# Figures in logs
# ----------------------------------------------------------------------------

def test_figures_of_a_bench_log():
    figures = plots.read_figures(CASES / "bandwidth.log")
    assert figures["fr_gain_db"] == [pytest.approx(0.8701956)]
    assert figures["fr_rx_hz"] == [pytest.approx(1.321406e9)]
    assert figures["fr_rx_mhz"] == [pytest.approx(1321.41)]
    assert figures["fr_tpl_mhz"] == [pytest.approx(760.333)]
    assert "Total" not in figures and "rusage" not in figures


def test_repeated_figure_keeps_its_order():
    figures = plots.read_figures(CASES / "trim.log")
    assert figures["flip_mv"] == [-3.5, 2.0]
    assert figures["raw_flip_mv"] == [-12.5]


def test_missing_log_fails(tmp_path):
    with pytest.raises(plots.InputError):
        plots.read_figures(tmp_path / "run.log")


def test_absent_figure_fails():
    with pytest.raises(plots.InputError):
        plots.one_figure(CASES / "bandwidth.log", "lp_mhz")


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

def test_curves_known_values():
    curves = plots.read_curves(CASES / "curves.txt", ["db_fr_tpl", "db_fr_rx"])
    assert list(curves["scale"]) == [1e6, 1e7, 1e8]
    assert list(curves["db_fr_rx"]) == [1.5, 1.25, -1.75]
    assert list(curves["db_fr_tpl"]) == [-2.0, -2.5, -6.0]


def test_curves_missing_column_fails():
    with pytest.raises(plots.InputError):
        plots.read_curves(CASES / "curves.txt", ["db_lp_rx"])


def test_curves_garbled_fails():
    with pytest.raises(plots.InputError):
        plots.read_curves(CASES / "curves_garbled.txt", ["db_fr_rx"])


def test_curves_missing_file_fails(tmp_path):
    with pytest.raises(plots.InputError):
        plots.read_curves(tmp_path / "bandwidth.txt", ["db_fr_rx"])


def test_curves_without_header_fail(tmp_path):
    text = (CASES / "curves.txt").read_text().splitlines()
    (tmp_path / "bare.txt").write_text("\n".join(text[1:]) + "\n")
    with pytest.raises(plots.InputError):
        plots.read_curves(tmp_path / "bare.txt", ["db_fr_rx"])


# ----------------------------------------------------------------------------
# Worst sample
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("low, high", [(1, 2), (2, 1)])
def test_worst_sample_either_order(tmp_path, low, high):
    bench = sample_logs(tmp_path, "psrr", {
        ("ss", low): "worst_db = 22.5\n",
        ("ss", high): "worst_db = 45.0\n",
        ("tt", 1): "worst_db = 25.25\n",
    })
    assert plots.worst_sample(bench) == ("ss", low, 22.5)


def test_worst_sample_across_corners(tmp_path):
    bench = sample_logs(tmp_path, "psrr", {
        ("ff", 3): "worst_db = 26.5\n",
        ("tt", 3): "worst_db = 13.25\n",
    })
    assert plots.worst_sample(bench) == ("tt", 3, 13.25)


def test_worst_sample_without_figure_fails(tmp_path):
    bench = sample_logs(tmp_path, "psrr", {
        ("ss", 1): "worst_db = 22.5\n",
        ("ss", 2): "fr_db = 30\n",
    })
    with pytest.raises(plots.InputError):
        plots.worst_sample(bench)


def test_no_sample_fails(tmp_path):
    (tmp_path / "psrr").mkdir()
    with pytest.raises(plots.InputError):
        plots.worst_sample(tmp_path / "psrr")


# ----------------------------------------------------------------------------
# Trim flips
# ----------------------------------------------------------------------------

def test_trim_flips_in_seed_order(tmp_path):
    bench = tmp_path / "trim"
    for seed, case in ((10, "trim_out_of_range.log"), (2, "trim.log")):
        folder = bench / f"tt_sample_{seed}"
        folder.mkdir(parents=True)
        shutil.copy(CASES / case, folder / "run.log")
    rows = plots.trim_flips(bench)
    assert [r["seed"] for r in rows] == [2, 10]
    assert (rows[0]["raw"], rows[0]["fr"], rows[0]["lp"], rows[0]["code"]) == (-12.5, 2.0, -3.5, -5)
    assert (rows[1]["raw"], rows[1]["fr"], rows[1]["lp"]) == (None, 7.5, None)


def test_trim_log_without_figures_fails(tmp_path):
    folder = tmp_path / "trim" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Error: no such vector\n")
    with pytest.raises(plots.InputError):
        plots.trim_flips(tmp_path / "trim")


# ----------------------------------------------------------------------------
# Shift table
# ----------------------------------------------------------------------------

def test_shift_table_known_values():
    table, deviation = plots.shift_table(CASES / "shift.log")
    assert table.tolist() == [[-1.0, 0.25, 0.125], [0.0, 1.0, 1.0], [1.0, 0.5, 0.125]]
    assert deviation == pytest.approx(0.375)


def test_shift_table_garbled_fails():
    with pytest.raises(plots.InputError):
        plots.shift_table(CASES / "shift_garbled.log")


def test_shift_table_missing_fails(tmp_path):
    with pytest.raises(plots.InputError):
        plots.shift_table(tmp_path / "post.log")


# ----------------------------------------------------------------------------
# Agreement of a curves run with the sign-off run
# ----------------------------------------------------------------------------

def test_agreement_accepts_equal_figures():
    plots.check_agreement("fr_mhz", 760.333, 760.333)


@pytest.mark.parametrize("value, reference", [(760.0, 380.0), (380.0, 760.0), (-22.5, 22.5)])
def test_agreement_rejects_other_figures(value, reference):
    with pytest.raises(plots.InputError):
        plots.check_agreement("fr_mhz", value, reference)


def test_missing_run_fails(tmp_path, capsys):
    assert plots.main([str(tmp_path / "none"), "--out", str(tmp_path / "out")]) == 1
    assert "missing" in capsys.readouterr().err
