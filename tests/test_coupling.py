# ============================================================================
# test_coupling.py       coupling tables of the extracted core
# ============================================================================

import pytest

import coupling
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "coupling"
MULT = CASES / "mult.spice"
CMFB = CASES / "cmfb.spice"


def rows(paths, direct=False):
    pairs, floating, nets = coupling.join(paths)
    if not direct:
        pairs = coupling.eliminate(pairs, floating)
    result = coupling.tables(pairs, nets, coupling.SETS, coupling.LINES)
    return {label: {row[0]: row[1:] for row in table} for label, table in result.items()}


def fF(values):
    return [round(v * 1e15, 6) for v in values]


def test_known_answer_with_floating_net_in_series():
    table = rows([MULT])
    values, spread, high, low = table["z"]["vdd"]
    # 1 fF to vdd and 1 fF to z4 through a floating dummy adds 0.5 fF
    assert fF(values) == [0.5, 0.6, 3.1, 0.9]
    assert round(spread * 1e15, 6) == 2.6 and (high, low) == ("z3", "z1")
    assert fF(rows([MULT], direct=True)["z"]["vdd"][0]) == [0.5, 0.6, 3.1, 0.4]


def test_repeated_pairs_add_in_either_order():
    values, spread, high, low = rows([MULT])["out"]["vdd"]
    assert fF(values) == [1.2, 1.6]
    assert (high, low) == ("out_n", "out_p")


def test_worst_member_follows_the_values(tmp_path):
    text = MULT.read_text().replace("vt out_p 3e-15", "vt out_p 1e-15")
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(text)
    first = rows([MULT])["out"]["vt"]
    second = rows([swapped])["out"]["vt"]
    assert (first[2], first[3]) == ("out_p", "out_n")
    assert (second[2], second[3]) == ("out_n", "out_p")
    assert round(first[1] * 1e15, 6) == round(second[1] * 1e15, 6) == 1.0


def test_netlists_join_on_ports_only():
    table = rows([MULT, CMFB])
    assert fF(table["out"]["vss"][0]) == [1.5, 1.7]
    # z1 is internal to each cell, so the second cell's z1 stays apart
    assert fF(table["z"]["vdd"][0]) == [0.5, 0.6, 3.1, 0.9]


def test_internal_net_of_a_later_cell_takes_its_name():
    pairs, _, nets = coupling.join([MULT, CMFB])
    assert "z1" in nets and "dhp_cmfb.z1" in nets
    assert not any(net.startswith("dhp_mult.") for net in nets)


def test_spread_limit(capsys):
    assert coupling.main([str(MULT), "--max-spread", "vss=0.1"]) == 0
    assert coupling.main([str(MULT), "--max-spread", "vdd=0.1"]) == 1
    assert "z3 over z1" in capsys.readouterr().err


def test_missing_net_fails(tmp_path, capsys):
    cut = tmp_path / "cut.spice"
    cut.write_text("\n".join(line for line in MULT.read_text().splitlines() if "z3" not in line))
    assert coupling.main([str(cut)]) == 1
    assert "z3" in capsys.readouterr().err
    assert coupling.main([str(MULT), "--line", "mode_q"]) == 1


@pytest.mark.parametrize("text", [
    "* no subcircuit\nCw0 vdd z1 1e-15\n",
    ".subckt dhp_mult vdd z1\nCw0 vdd z1 one\n.ends\n",
    ".subckt dhp_mult vdd z1\nCw0 vdd 1e-15\n.ends\n",
    ".subckt dhp_mult vdd z1\nCw0 vdd z1 1e-15\n",
])
def test_garbled_input_fails(tmp_path, text):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(text)
    assert coupling.main([str(garbled)]) == 1


def test_missing_file_fails(tmp_path):
    assert coupling.main([str(tmp_path / "absent.spice")]) == 1
