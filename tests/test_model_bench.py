# ============================================================================
# test_model_bench.py    model bench measures on inputs with known answers
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

import model_bench
import stimulus
from model_bench import InputError

CASES = Path(__file__).parent / "cases"


# ----------------------------------------------------------------------------
# AC corner and template pole
# ----------------------------------------------------------------------------

def one_pole(frequency, gain, pole_hz):
    return gain / np.sqrt(1 + (frequency / pole_hz) ** 2)


def test_corner_of_one_pole():
    frequency = np.logspace(6, 10, 161)
    passband, corner = model_bench.passband_and_corner(frequency, one_pole(frequency, 1.2, 500e6))
    assert passband == pytest.approx(1.2, rel=1e-3)
    assert corner == pytest.approx(500e6, rel=0.01)


def test_corner_outside_sweep_fails():
    frequency = np.logspace(6, 8, 81)
    with pytest.raises(InputError):
        model_bench.passband_and_corner(frequency, one_pole(frequency, 1.0, 5e9))


def test_template_pole_restores_cascade_corner():
    output_hz, template_hz = 1300e6, 730e6
    extra = model_bench.template_pole(output_hz, template_hz)
    f = template_hz
    gain = 1 / math.sqrt((1 + (f / output_hz) ** 2) * (1 + (f / extra) ** 2))
    assert gain == pytest.approx(1 / math.sqrt(2), rel=1e-6)


def test_template_path_faster_than_output_needs_no_pole():
    assert math.isinf(model_bench.template_pole(500e6, 900e6))


# ----------------------------------------------------------------------------
# Product fit
# ----------------------------------------------------------------------------

def product_case(k_m, compression, sign=1):
    plan = model_bench.product_plan("fr")
    step = model_bench.MODEL_STEP_S
    time = np.arange(0, model_bench.PRODUCT_STOP_NS * 1e-9, step)
    x = np.zeros_like(time)
    y = np.zeros_like(time)
    for symbol in plan:
        window = (time >= symbol["start"] * 1e-9) & (time < symbol["end"] * 1e-9)
        centre = (symbol["start"] + symbol["end"]) / 2 * 1e-9
        shape = stimulus.pulse((time[window] - centre) / 1e-9)
        x[window] = model_bench.RECEIVED_V * symbol["sign"] * shape
        y[window] = symbol["template"] * shape
    y_f = model_bench.low_pass(y, 1000e6, step)
    out = sign * model_bench.low_pass(k_m * x * y_f * (1 - compression * y_f ** 2), 1300e6, step)
    # a static offset must not enter the fit
    out = out + 0.03
    return time, x, y, out, plan


def test_fit_recovers_gain_and_compression():
    time, x, y, out, plan = product_case(12.0, 5.0)
    k_m, compression, fit_pct = model_bench.fit_product(time, x, y, out, plan, 1300e6, 1000e6)
    assert k_m == pytest.approx(12.0, rel=0.01)
    assert compression == pytest.approx(5.0, rel=0.02)
    assert fit_pct < 1


def test_fit_keeps_the_integral_of_a_slower_output():
    # An extra pole changes the pulse shape but not its area, and the Gm
    # stage integrates the area, so K_m and c stay those of the product.
    time, x, y, out, plan = product_case(12.0, 5.0)
    slower = model_bench.low_pass(out - 0.03, 800e6, model_bench.MODEL_STEP_S) + 0.03
    k_m, compression, fit_pct = model_bench.fit_product(time, x, y, slower, plan, 1300e6, 1000e6)
    assert k_m == pytest.approx(12.0, rel=0.01)
    assert compression == pytest.approx(5.0, rel=0.03)
    assert fit_pct > 5


def test_fit_of_inverted_product_fails():
    time, x, y, out, plan = product_case(12.0, 5.0, sign=-1)
    with pytest.raises(InputError):
        model_bench.fit_product(time, x, y, out, plan, 1300e6, 1000e6)


# ----------------------------------------------------------------------------
# Peaks and their error
# ----------------------------------------------------------------------------

def symbols_of(bits):
    return stimulus.plan([("fr", len(bits), "fr")], bits=bits)


def test_pair_peak_sign_and_offset():
    symbols = symbols_of([1, 0, 0, 1])
    levels = {0: 0.025, 1: -0.015, 2: -0.014, 3: 0.026}
    peaks = model_bench.pair_peaks(symbols, levels, "fr")
    assert peaks == pytest.approx([0.020, 0.020])


def test_pair_of_equal_bits_fails():
    symbols = symbols_of([1, 1])
    with pytest.raises(InputError):
        model_bench.pair_peaks(symbols, {0: 0.02, 1: 0.02}, "fr")


def test_peak_error_takes_worst_in_either_order():
    assert model_bench.peak_error_pct([0.010, 0.020], [0.011, 0.020]) == pytest.approx(10)
    assert model_bench.peak_error_pct([0.020, 0.010], [0.020, 0.011]) == pytest.approx(10)
    assert model_bench.peak_error_pct([0.020, 0.010], [0.018, 0.0105]) == pytest.approx(10)


def test_peak_error_of_negative_model_peak():
    # a model of the wrong sign is 200 % off, not 0 %
    assert model_bench.peak_error_pct([0.020], [-0.020]) == pytest.approx(200)


def test_peak_error_needs_pairs():
    with pytest.raises(InputError):
        model_bench.peak_error_pct([0.02], [])


# ----------------------------------------------------------------------------
# Strobe levels and symbol matching
# ----------------------------------------------------------------------------

def test_level_at_strobe_crossing():
    time = np.arange(0, 20e-9, 10e-12)
    values = time * 1e6                      # 1 mV/ns
    strobe = np.where(time >= 12.345e-9, 1.8, 0.0)
    supply = np.full_like(time, 1.8)
    events = model_bench.strobe_levels(time, values, strobe, supply)
    assert len(events) == 1
    at, level = events[0]
    assert at == pytest.approx(12.34e-9, abs=10e-12)
    assert level == pytest.approx(at * 1e6, rel=1e-6)


def test_symbol_without_strobe_fails():
    symbols = symbols_of([1, 0])
    events = [(symbols[0].strobe_ns * 1e-9, 0.02)]
    with pytest.raises(InputError):
        model_bench.match_symbols(symbols, events)


# ----------------------------------------------------------------------------
# Latch threshold
# ----------------------------------------------------------------------------

def test_threshold_midpoint():
    levels = [-2e-3, -1e-3, 0.0, 1e-3, 2e-3]
    assert model_bench.threshold([0, 0, 0, 1, 1], levels) == pytest.approx(0.5e-3)
    assert model_bench.threshold([0, 1, 1, 1, 1], levels) == pytest.approx(-1.5e-3)


@pytest.mark.parametrize("decisions", [[0, 0, 0, 0, 0], [1, 1, 1, 1, 1], [0, 1, 0, 1, 1]])
def test_threshold_without_single_flip_fails(decisions):
    with pytest.raises(InputError):
        model_bench.threshold(decisions, [-2e-3, -1e-3, 0.0, 1e-3, 2e-3])


# ----------------------------------------------------------------------------
# Logs and files
# ----------------------------------------------------------------------------

def test_print_value_read():
    text = "Circuit: x\n@m.xgm.xinp[gm] = 4.2e-04\nv(a) = 1.5\n"
    assert model_bench.parse_print(text, "@m.xgm.xinp[gm]") == pytest.approx(4.2e-4)


def test_log_without_measure_fails():
    with pytest.raises(InputError):
        model_bench.parse_print("Circuit: x\nno figures\n", "v(a)")


def test_garbled_print_fails():
    with pytest.raises(InputError):
        model_bench.parse_print("v(a) = nonsense\n", "v(a)")


def test_model_output_read():
    events = model_bench.read_model_output("strobe 16.560 1.5e-02 1\ndecision 18.5 1\ndone\n")
    assert events == [(pytest.approx(16.56e-9), pytest.approx(0.015))]


def test_garbled_model_output_fails():
    text = (CASES / "model_garbled.log").read_text()
    with pytest.raises(InputError):
        model_bench.read_model_output(text)


def test_unfinished_model_output_fails():
    with pytest.raises(InputError):
        model_bench.read_model_output("strobe 16.560 1.5e-02 1\n")


def test_waveform_file_read(tmp_path):
    path = tmp_path / "a.txt"
    path.write_text(" frequency g_a g_b\n 1e6 1.0 2.0\n 2e6 0.5 1.5\n")
    waves = model_bench.read_columns(path, ["g_b"])
    assert list(waves["time"]) == [1e6, 2e6]
    assert list(waves["g_b"]) == [2.0, 1.5]


def test_garbled_waveform_file_fails():
    with pytest.raises(InputError):
        model_bench.read_columns(CASES / "model_garbled.txt", ["g_a"])


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(InputError):
        model_bench.read_columns(tmp_path / "none.txt", ["g_a"])


def test_model_parameters_must_be_numbers():
    params = {key: 1.0 for key in model_bench.MODEL_PARAMETERS.values()}
    assert "defparam dut.K_M_FR = 1;" in model_bench.model_defines(params)
    params["fr_gm_us"] = float("nan")
    with pytest.raises(InputError):
        model_bench.model_defines(params)


def test_channel_pairs_follow_the_settling_counts():
    symbols = model_bench.channel_symbols()
    scored_fr = [s.index for s in symbols if s.group == "fr"]
    assert scored_fr[0] == stimulus.SETTLE_SYMBOLS["reset"]
    low_power = [s for s in symbols if s.mode == "lp"]
    first_scored = next(k for k, s in enumerate(low_power) if s.group == "lp")
    assert first_scored == stimulus.SETTLE_SYMBOLS["lp"]
    assert all(s.mode == "fr" for s in symbols[:scored_fr[-1] + 1])
