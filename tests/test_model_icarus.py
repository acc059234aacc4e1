# ============================================================================
# test_model_icarus.py   channel model in Icarus against hand-worked levels
# ============================================================================

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

# Gm * AZ * K_m * x * y * t / C = 300 uS * 0.8 * 10 * 0.02 * 0.2 * 6 ns / 500 fF
PRODUCT_V = 300e-6 * 0.8 * 10 * 0.02 * 0.2 * 6e-9 / 500e-15
# 3 units of 200 nA for 6 ns into 500 fF
TRIM_V = 3 * 200e-9 * 6e-9 / 500e-15


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    binary = tmp_path_factory.mktemp("model") / "constant.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(CASES / "model_constant_tb.sv"),
                    str(ROOT / "rtl/dhp_channel_model.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    assert "done" in result.stdout
    found = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] == "case":
            found[fields[1]] = (float(fields[2]), int(fields[3]))
    return found


def test_constant_product(cases):
    level, decision = cases["product"]
    assert level == pytest.approx(PRODUCT_V, rel=0.01)
    assert decision == 1


def test_inverted_product(cases):
    level, decision = cases["inverted"]
    assert level == pytest.approx(-PRODUCT_V, rel=0.01)
    assert decision == 0


def test_trim_sign_and_magnitude(cases):
    # t4 steers the units into int_n
    assert cases["trim_plus"][0] == pytest.approx(TRIM_V, rel=0.01)
    assert cases["trim_minus"][0] == pytest.approx(-TRIM_V, rel=0.01)


def test_latch_threshold(cases):
    # 7.2 mV lies under the 10 mV threshold, so the decision stays low
    assert cases["trim_plus"][1] == 0
