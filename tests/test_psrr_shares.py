# ============================================================================
# test_psrr_shares.py    supply split of a psrr sample by device group
# ============================================================================

import math
from pathlib import Path

import pytest

import psrr_shares

CASES = Path(__file__).resolve().parent / "cases"

FREQUENCY = [1e6, 10e6, 100e6, 300e6]


def line_of(text, name):
    return next(line for line in text.splitlines() if line.split()[:1] == [name])


# ----------------------------------------------------------------------------
# Netlist split
# ----------------------------------------------------------------------------
def test_each_device_moves_to_its_group():
    text, used = psrr_shares.split_supply((CASES / "psrr_shares_cells.spice").read_text())
    assert line_of(text, "xml1").split()[3:5] == ["vdd_loads", "vdd_loads"]
    assert line_of(text, "xmt").split()[3:5] == ["vdd_tails", "vdd_tails"]
    assert "m=16" in line_of(text, "xmt")
    assert line_of(text, "xrf").split()[3] == "vdd_tails"
    assert line_of(text, "c12").split()[2] == "vdd_wiring"
    assert line_of(text, "c13").split()[2] == "vss"
    assert line_of(text, "xm9").split()[1:5] == ["out_p", "z1", "vt", "vss"]
    assert line_of(text, "xcc").split()[1] == "vdd_cmfb"
    assert line_of(text, "c1").split()[1] == "vdd_wiring"
    assert line_of(text, "xm3a").split()[3] == "vdd_bias"
    assert line_of(text, "xsl").split()[3] == "vdd_offset"
    assert line_of(text, "xtrim").split()[3] == "vdd_gmint"
    # a hierarchical instance keeps its port on the bench's supply
    assert line_of(text, "xbias").split()[1] == "vdd"
    assert used == {"loads", "tails", "wiring", "cmfb", "bias", "offset", "gmint"}


def test_deck_without_control_fails():
    with pytest.raises(psrr_shares.SharesError):
        psrr_shares.control_split("title\nvdd vdd 0 {vdd}\n.end\n", ["loads"])


def test_control_drives_one_group_at_a_time():
    deck = "title\nvdd vdd 0 {vdd}\n.control\nac dec 20 1meg 200meg\nalter vdd acmag=1\n.endc\n.end\n"
    text = psrr_shares.control_split(deck, ["loads", "cmfb"])
    assert "vsup_loads vdd_loads 0 {vdd}" in text
    assert ".global vdd_loads vdd_cmfb" in text
    block = text.split("wrdata shares_rx.txt")[1].split("wrdata shares_loads.txt")[0]
    assert "alter vsup_loads acmag=1" in block
    assert "alter vsup_cmfb acmag=0" in block
    assert "alter vdd acmag=0" in block
    assert "alter vdd acmag=1" not in text.split("shares_cmfb.txt")[0]


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------
def write(path, names, columns):
    rows = [" ".join(names)]
    for values in zip(*columns):
        rows.append(" ".join(f"{value:.9e}" for value in values))
    path.write_text("\n".join(rows) + "\n")


def write_run(folder, name, fr, lp, fr_cm=None, lp_cm=None):
    fr_cm = fr_cm or [0j] * len(FREQUENCY)
    lp_cm = lp_cm or [0j] * len(FREQUENCY)
    columns = [FREQUENCY]
    for series in (fr, fr_cm, lp, lp_cm):
        columns += [[value.real for value in series], [value.imag for value in series]]
    write(folder / f"shares_{name}.txt",
          ["frequency", "d_fr_re", "d_fr_im", "c_fr_re", "c_fr_im",
           "d_lp_re", "d_lp_im", "c_lp_re", "c_lp_im"], columns)


def write_case(folder, loads_fr, loads_lp, cmfb_fr, cmfb_lp, gain=2.0):
    columns = [FREQUENCY, [gain] * 4, [0.0] * 4, [gain] * 4, [0.0] * 4]
    write(folder / "shares_rx.txt",
          ["frequency", "rx_fr_re", "rx_fr_im", "rx_lp_re", "rx_lp_im"], columns)
    write_run(folder, "loads", loads_fr, loads_lp, fr_cm=[1 + 0.5j] * 4)
    write_run(folder, "cmfb", cmfb_fr, cmfb_lp)
    whole_fr = [a + b for a, b in zip(loads_fr, cmfb_fr)]
    whole_lp = [a + b for a, b in zip(loads_lp, cmfb_lp)]
    write_run(folder, "whole", whole_fr, whole_lp)


def test_worst_full_rate_point(tmp_path):
    small = [0.001 + 0j] * 4
    loads_fr = [0.001, 0.04 + 0.02j, 0.001, 0.5]
    write_case(tmp_path, loads_fr, small, [0.002, -0.01j, 0.0, 0.0], small)
    result = psrr_shares.shares(tmp_path, ["loads", "cmfb"])
    assert result["mode"] == "fr"
    # 300 MHz lies outside the band, so its larger response is not the worst
    assert result["frequency"] == 10e6
    assert result["sum"] == pytest.approx(0.04 + 0.01j)
    assert result["rejection_db"] == pytest.approx(20 * math.log10(2 / abs(0.04 + 0.01j)))
    assert result["rows"][0][2] == pytest.approx(1 + 0.5j)
    psrr_shares.check_sum(result)


def test_worst_low_power_point(tmp_path):
    small = [0.001 + 0j] * 4
    write_case(tmp_path, small, [0.001, 0.002, 0.03, 0.9], small, [0.0, 0.0, 0.01, 0.0])
    result = psrr_shares.shares(tmp_path, ["loads", "cmfb"])
    assert result["mode"] == "lp"
    assert result["frequency"] == 100e6
    assert result["sum"] == pytest.approx(0.04)


def test_groups_that_miss_the_whole_fail(tmp_path):
    small = [0.001 + 0j] * 4
    write_case(tmp_path, [0.02] * 4, small, small, small)
    write_run(tmp_path, "whole", [0.05] * 4, [0.002] * 4)
    result = psrr_shares.shares(tmp_path, ["loads", "cmfb"])
    with pytest.raises(psrr_shares.SharesError):
        psrr_shares.check_sum(result)


def test_missing_run_fails(tmp_path):
    small = [0.001 + 0j] * 4
    write_case(tmp_path, small, small, small, small)
    (tmp_path / "shares_cmfb.txt").unlink()
    with pytest.raises(psrr_shares.SharesError):
        psrr_shares.shares(tmp_path, ["loads", "cmfb"])


def test_garbled_run_fails(tmp_path):
    small = [0.001 + 0j] * 4
    write_case(tmp_path, small, small, small, small)
    (tmp_path / "shares_loads.txt").write_text((CASES / "garbled.txt").read_text())
    with pytest.raises(psrr_shares.SharesError):
        psrr_shares.shares(tmp_path, ["loads", "cmfb"])


def test_one_mode_only(tmp_path):
    small = [0.001 + 0j] * 4
    write_case(tmp_path, [0.001, 0.002, 0.003, 0.0], [0.001, 0.002, 0.03, 0.9], small, small)
    result = psrr_shares.shares(tmp_path, ["loads", "cmfb"], ["fr"])
    assert result["mode"] == "fr"
    assert result["frequency"] == 100e6
