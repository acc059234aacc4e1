# ============================================================================
# test_model_records.py  model record measures with known answers
# ============================================================================

import math

import numpy as np
import pytest

import model_records
from model_bench import InputError

SIGMA_S = 1e-9


def test_white_noise_through_matched_template():
    # For a flat one-sided density S, Parseval gives sigma = sqrt(S / (2 E))
    frequency = np.linspace(1e6, 5e9, 5000)
    density = 1e-16
    _, energy = model_records.pulse_spectrum(np.array([1e9]), SIGMA_S)
    expected = 1e3 * math.sqrt(density / (2 * energy))
    noise = np.full_like(frequency, math.sqrt(density))
    found = model_records.input_noise_mv(frequency, noise, np.ones_like(frequency), SIGMA_S)
    assert found == pytest.approx(expected, rel=0.01)


def test_front_end_gain_divides_noise():
    frequency = np.linspace(1e6, 5e9, 2000)
    noise = np.full_like(frequency, 1e-8)
    unity = model_records.input_noise_mv(frequency, noise, np.ones_like(frequency), SIGMA_S)
    double = model_records.input_noise_mv(frequency, noise, 2 * np.ones_like(frequency), SIGMA_S)
    assert double == pytest.approx(unity / 2, rel=1e-6)


def test_zero_gain_fails():
    frequency = np.linspace(1e6, 5e9, 10)
    with pytest.raises(InputError):
        model_records.input_noise_mv(frequency, np.ones(10), np.zeros(10), SIGMA_S)


def test_ideal_correlation_is_even_and_one_at_zero():
    assert model_records.ideal_correlation(0.0, "fr") == pytest.approx(1.0)
    assert model_records.ideal_correlation(1.0, "fr") == pytest.approx(
        model_records.ideal_correlation(-1.0, "fr"), rel=1e-6)
    # one sigma apart, the eighth derivative correlates negatively
    assert model_records.ideal_correlation(1.0, "fr") < 0


def test_flip_interpolates_to_threshold():
    # int_diff = 1 mV per mV of amplitude, threshold 0.5 mV
    rows = [(a, a * 1e-3, int(a * 1e-3 > 0.5e-3)) for a in (-4.0, 0.0, 4.0, 8.0)]
    assert model_records.flip_amplitude(rows, 0.5e-3) == pytest.approx(0.5)
    assert model_records.flip_amplitude(list(reversed(rows)), 0.5e-3) == pytest.approx(0.5)


def test_sweep_without_flip_has_no_amplitude():
    rows = [(a, 0.01, 1) for a in (-4.0, 0.0, 4.0)]
    assert model_records.flip_amplitude(rows, 0.0) is None


def test_pin_code_is_sign_magnitude():
    assert model_records.pin_code(3) == 3
    assert model_records.pin_code(-3) == 19
    with pytest.raises(InputError):
        model_records.pin_code(16)


def test_gaussian_tail():
    assert model_records.q_function(0.0) == pytest.approx(0.5)
    assert model_records.q_function(1.0) == pytest.approx(0.1587, abs=1e-4)


def test_garbled_decision_fails():
    with pytest.raises(InputError):
        model_records.read_decisions("decision 18.5 x\n")


def test_missing_decision_fails():
    symbols = model_records.stimulus.plan([("fr", 2, "fr")], bits=[1, 0])
    events = [(symbols[0].end_ns, 1)]
    with pytest.raises(InputError):
        model_records.symbol_decisions(symbols, events)
