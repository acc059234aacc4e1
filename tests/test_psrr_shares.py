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
    # a cell of no group of its own
    assert line_of(text, "xsl").split()[3] == "vdd_rest"
    assert line_of(text, "xtrim").split()[3] == "vdd_gmint"
    # a hierarchical instance keeps its port on the bench's supply
    assert line_of(text, "xbias").split()[1] == "vdd"
    assert used == {"loads", "tails", "wiring", "cmfb", "bias", "rest", "gmint"}


CHAIN = """.subckt chain vdd mode out_p
xsw out_p mode vg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xld out_p vg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
xfr vdd vdd fr_p chain
xlp vdd lp lp_p chain
"""


def test_control_pin_on_vdd_moves_to_its_own_group():
    text, used = psrr_shares.split_supply(CHAIN)
    # the supply port stays on the bench's vdd, the mode pin held high moves
    assert line_of(text, "xfr").split()[1:3] == ["vdd", "vdd_pins"]
    assert line_of(text, "xlp").split()[1:3] == ["vdd", "lp"]
    # the gate of the mode switch is not a supply terminal
    assert line_of(text, "xsw").split()[1:5] == ["out_p", "mode", "vg", "vss"]
    # a leaf device of the bench's chain counts with dhp_gmint and the trim mirror
    assert used == {"pins", "gmint"}


def test_ports_come_from_the_cells_text():
    cells = ".subckt dhp_gmint vdd vss integ\n.ends\n"
    deck = "xgm vdd 0 vdd dhp_gmint\n"
    ports = psrr_shares.subckt_ports(cells, deck)
    text, used = psrr_shares.split_supply(deck, ports)
    assert line_of(text, "xgm").split()[1:4] == ["vdd", "0", "vdd_pins"]
    assert used == {"pins"}


def test_instance_of_unknown_cell_on_vdd_fails():
    with pytest.raises(psrr_shares.SharesError):
        psrr_shares.split_supply("xgm vdd 0 vdd dhp_gmint\n")


def test_instance_with_wrong_node_count_fails():
    with pytest.raises(psrr_shares.SharesError):
        psrr_shares.split_supply(CHAIN + "xbad vdd vdd chain\n")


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


# ----------------------------------------------------------------------------
# Shares at fixed frequencies
# ----------------------------------------------------------------------------
POINTS = [30e6, 100e6, 200e6]


def test_control_adds_one_point_runs():
    deck = "title\nvdd vdd 0 {vdd}\n.control\nac dec 20 1meg 200meg\nalter vdd acmag=1\n.endc\n.end\n"
    text = psrr_shares.control_split(deck, ["loads"], POINTS)
    lines = text.splitlines()
    for frequency in ("3e+07", "1e+08", "2e+08"):
        assert f"ac lin 1 {frequency} {frequency}" in lines
    # the gain's points come before the received input is switched off
    rx_points = text.index("wrdata shares_rx_points.txt")
    assert rx_points < text.index("alter vrxac acmag=0")
    assert text.count("wrdata shares_loads_points.txt") == 3
    assert text.count("wrdata shares_whole_points.txt") == 3
    # later writes of a run append below the first one's names
    loads = text.split("wrdata shares_loads.txt")[1].split("wrdata shares_whole.txt")[0]
    assert loads.index("set appendwrite") < loads.rindex("wrdata shares_loads_points.txt")
    assert loads.index("set appendwrite") > loads.index("wrdata shares_loads_points.txt")
    assert "unset appendwrite" in loads


def write_points(folder, name, names, columns):
    write(folder / f"shares_{name}_points.txt", ["frequency"] + names, [POINTS] + columns)


def write_point_run(folder, name, fr, lp):
    columns = []
    for series in (fr, [0j] * 3, lp, [0.5j] * 3):
        columns += [[value.real for value in series], [value.imag for value in series]]
    write_points(folder, name, ["d_fr_re", "d_fr_im", "c_fr_re", "c_fr_im",
                                "d_lp_re", "d_lp_im", "c_lp_re", "c_lp_im"], columns)


def write_point_case(folder, loads_lp, cmfb_lp, gain_lp=(1.5, 1.5, 1.0)):
    write_points(folder, "rx", ["rx_fr_re", "rx_fr_im", "rx_lp_re", "rx_lp_im"],
                 [[2.0] * 3, [0.0] * 3, list(gain_lp), [0.0] * 3])
    fr = [0.001 + 0j] * 3
    write_point_run(folder, "loads", fr, loads_lp)
    write_point_run(folder, "cmfb", fr, cmfb_lp)
    write_point_run(folder, "whole", [2 * value for value in fr],
                    [a + b for a, b in zip(loads_lp, cmfb_lp)])


def test_shares_at_each_frequency(tmp_path):
    loads = [0.01 + 0.02j, 0.05 - 0.01j, 0.09 - 0.13j]
    cmfb = [-0.005 + 0j, -0.02 + 0.01j, -0.11 + 0.08j]
    write_point_case(tmp_path, loads, cmfb)
    points = psrr_shares.shares_at(tmp_path, ["loads", "cmfb"], "lp", POINTS)
    assert [point["frequency"] for point in points] == POINTS
    assert points[2]["rows"][0][1] == pytest.approx(0.09 - 0.13j)
    assert points[2]["rows"][1][1] == pytest.approx(-0.11 + 0.08j)
    assert points[1]["sum"] == pytest.approx(0.03 + 0j)
    assert points[2]["rejection_db"] == pytest.approx(20 * math.log10(1.0 / abs(-0.02 - 0.05j)))
    assert points[0]["rows"][0][2] == pytest.approx(0.5j)
    for point in points:
        psrr_shares.check_sum(point)
    table = psrr_shares.format_points(points)
    assert "200 MHz" in table and "low-power" in table


def test_shares_at_reads_the_named_mode(tmp_path):
    write_point_case(tmp_path, [0.04 + 0j] * 3, [0.0j] * 3)
    full_rate = psrr_shares.shares_at(tmp_path, ["loads", "cmfb"], "fr", POINTS)
    low_power = psrr_shares.shares_at(tmp_path, ["loads", "cmfb"], "lp", POINTS)
    assert full_rate[0]["rows"][0][1] == pytest.approx(0.001)
    assert low_power[0]["rows"][0][1] == pytest.approx(0.04)
    assert full_rate[0]["rejection_db"] == pytest.approx(20 * math.log10(2 / 0.002))


def test_shares_at_other_frequencies_fail(tmp_path):
    write_point_case(tmp_path, [0.04 + 0j] * 3, [0.0j] * 3)
    with pytest.raises(psrr_shares.SharesError):
        psrr_shares.shares_at(tmp_path, ["loads", "cmfb"], "lp", [30e6, 100e6, 150e6])
    with pytest.raises(psrr_shares.SharesError):
        psrr_shares.shares_at(tmp_path, ["loads", "cmfb"], "lp", POINTS[:2])


def test_shares_at_missing_or_garbled_run_fails(tmp_path):
    write_point_case(tmp_path, [0.04 + 0j] * 3, [0.0j] * 3)
    (tmp_path / "shares_cmfb_points.txt").write_text((CASES / "garbled.txt").read_text())
    with pytest.raises(psrr_shares.SharesError):
        psrr_shares.shares_at(tmp_path, ["loads", "cmfb"], "lp", POINTS)
    (tmp_path / "shares_cmfb_points.txt").unlink()
    with pytest.raises(psrr_shares.SharesError):
        psrr_shares.shares_at(tmp_path, ["loads", "cmfb"], "lp", POINTS)
