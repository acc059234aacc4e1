# ============================================================================
# test_shift_post.py     shift correlation against the windowed product
# ============================================================================

import math

import numpy as np
import pytest

import channel_post
import shift_post


def reference(shift_ns, steps=20000):
    """Midpoint-rule window integral, independent of the script's grid."""
    def g(x):
        return ((x**8 - 28 * x**6 + 210 * x**4 - 420 * x**2 + 105) / 105
                * math.exp(-x * x / 2))
    width = 6.0 / steps
    grid = [-3.0 + (k + 0.5) * width for k in range(steps)]
    return (sum(g(t) * g(t - shift_ns) for t in grid)
            / sum(g(t) ** 2 for t in grid))


def rows_for(correlation, offset_mv=0.0):
    rows = []
    for shift, value in correlation.items():
        # signed differential of each polarity carries the offset with a sign
        rows.append({"group": "shift", "shift_ns": shift, "bit": 1,
                     "signed_diff_mv": value + offset_mv})
        rows.append({"group": "shift", "shift_ns": shift, "bit": 0,
                     "signed_diff_mv": value - offset_mv})
    return rows


SHIFTS = [0.5 * k for k in range(-6, 7)]


def test_ideal_known_values():
    assert shift_post.ideal(0.0) == pytest.approx(1.0)
    for shift in (0.5, 1.0, 2.5):
        assert shift_post.ideal(shift) == pytest.approx(reference(shift), abs=1e-4)
        assert shift_post.ideal(-shift) == pytest.approx(shift_post.ideal(shift), abs=1e-9)
    assert shift_post.ideal(1.0) < 0.5


def test_exact_correlation_with_offset_gives_zero():
    correlation = {s: 12.0 * shift_post.ideal(s) for s in SHIFTS}
    worst, table = shift_post.deviation(shift_post.measured(rows_for(correlation, 7.0)))
    assert worst == pytest.approx(0.0, abs=1e-9)
    assert len(table) == 13


def test_worst_shift_found_in_either_order():
    for low, high in ((-2.0, 1.5), (1.5, -2.0)):
        correlation = {s: 12.0 * shift_post.ideal(s) for s in SHIFTS}
        correlation[low] += 12.0 * 0.03
        correlation[high] += 12.0 * 0.08
        worst, _ = shift_post.deviation(shift_post.measured(rows_for(correlation)))
        assert worst == pytest.approx(0.08, abs=1e-6)


def test_shift_direction_error_is_caught():
    # a correlation that peaks at 1 ns instead of 0
    correlation = {s: 12.0 * shift_post.ideal(s - 1.0) for s in SHIFTS}
    correlation[0.0] = 12.0 * shift_post.ideal(-1.0)
    worst, _ = shift_post.deviation(shift_post.measured(rows_for(correlation)))
    assert worst > 0.3


def test_missing_polarity_or_zero_shift_fails():
    correlation = {s: 12.0 * shift_post.ideal(s) for s in SHIFTS}
    rows = rows_for(correlation)
    with pytest.raises(channel_post.InputError, match="polarities"):
        shift_post.measured(rows[:-1])
    del correlation[0.0]
    with pytest.raises(channel_post.InputError, match="zero-shift"):
        shift_post.measured(rows_for(correlation))


def test_missing_waveform_file_fails(tmp_path, capsys):
    assert shift_post.main(["--dir", str(tmp_path), "--stim", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err
