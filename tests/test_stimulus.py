# ============================================================================
# test_stimulus.py       symbol plans and pulse shape of the bench stimuli
# ============================================================================

import math
import re

import pytest

import stimulus


def pulse(x):
    return ((((x * x - 28) * x * x + 210) * x * x * x * x - 420 * x * x + 105) / 105
            * math.exp(-x * x / 2))


def test_pulse_is_eighth_derivative_of_gaussian():
    # He8(x) = x^8 - 28 x^6 + 210 x^4 - 420 x^2 + 105
    for x in (0.0, 0.7, 1.3, 2.9):
        he8 = x**8 - 28 * x**6 + 210 * x**4 - 420 * x**2 + 105
        assert pulse(x) == pytest.approx(he8 / 105 * math.exp(-x * x / 2))
    assert pulse(0.0) == 1.0
    assert "dhp_pulse(x)" in stimulus.pulse_function()


def test_prbs7_period_and_balance():
    bits = stimulus.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


def test_plan_timing_follows_the_sequencer():
    symbols = stimulus.plan([("fr", 2, "fr"), ("lp", 2, "lp")])
    first, second, third, fourth = symbols
    assert first.start_ns == stimulus.FIRST_SYMBOL_NS
    assert second.start_ns - first.start_ns == pytest.approx(10.0)
    assert first.centre_ns - first.start_ns == pytest.approx(2.0 + 3.0 + stimulus.BRIDGE_DELAY_NS)
    assert third.centre_ns - third.start_ns == pytest.approx(8.0 + 12.0 + stimulus.BRIDGE_DELAY_NS)
    assert fourth.end_ns - fourth.start_ns == pytest.approx(40.0)
    assert first.strobe_ns < first.end_ns


def test_mode_pin_changes_once_inside_the_last_symbol_of_a_mode():
    symbols = stimulus.plan([("fr", 3, "fr"), ("lp", 2, "lp"), ("fr", 1, "fr")])
    edges = stimulus.mode_edges(symbols)
    assert [mode for _, mode in edges] == ["lp", "fr"]
    assert symbols[2].start_ns < edges[0][0] < symbols[3].start_ns
    assert symbols[4].start_ns < edges[1][0] < symbols[5].start_ns


def test_include_names_every_source():
    text = stimulus.include_text(stimulus.plan(stimulus.PLANS["channel"]))
    for name in ("vclk", "vrst", "vmode", "vbits", "btpl_p", "btpl_n", "brx_p", "brx_n", ".param tstop"):
        assert name in text


def shifted_template(text, time_ns):
    """Value of a shifted template expression, from its terms."""
    term = re.compile(r"\(abs\(time-([\d.]+)n\)<([\d.]+)n \? dhp_pulse\(\(time-\1n\)/([\d.]+)n\) : 0\)")
    terms = [(float(c), float(cut), float(s)) for c, cut, s in term.findall(text)]
    assert len(terms) == text.count("dhp_pulse")
    return sum(float(stimulus.pulse((time_ns - c) / s)) for c, cut, s in terms
               if abs(time_ns - c) < cut), terms


def test_shifted_template_peaks_at_the_shifted_centre():
    symbols = stimulus.plan([("fr", 3, "shift")], bits=[1, 1, 1], shifts=[0.0, 1.5, -2.0])
    text = stimulus.shifted_template_expression(symbols)
    _, terms = shifted_template(text, 0.0)
    assert [c for c, _, _ in terms] == pytest.approx(
        [s.centre_ns + s.shift_ns for s in symbols], abs=1e-3)
    for symbol in symbols:
        value, _ = shifted_template(text, symbol.centre_ns + symbol.shift_ns)
        assert value == pytest.approx(1.0, abs=2e-3)
    # one sigma from a centre the pulse has its first negative lobe
    value, _ = shifted_template(text, symbols[0].centre_ns + 1.0)
    assert value < -0.2


def test_shifted_plan_drives_the_template_by_expression():
    symbols = stimulus.plan([("fr", 2, "shift")], bits=[1, 0], shifts=[0.5, -0.5])
    text = stimulus.include_text(symbols)
    line = next(line for line in text.splitlines() if line.startswith("btpl_p"))
    assert line.startswith("btpl_p tpl_src_p 0 v = 0.1000*(")
    assert "pwl" not in line


def test_reset_hold_plan_follows_the_channel_plan():
    hold = stimulus.plan(stimulus.PLANS["reset_hold"])
    channel = stimulus.plan(stimulus.PLANS["channel"])
    assert [s.bit for s in hold] == [s.bit for s in channel[:len(hold)]]
    assert [s.strobe_ns for s in hold] == [s.strobe_ns for s in channel[:len(hold)]]
    assert all(s.mode == "fr" for s in hold)
    skipped = stimulus.SETTLE_SYMBOLS["reset"]
    assert [s.group for s in hold[:skipped + 1]] == ["reset"] * skipped + ["valid"]
    assert 16 <= sum(s.group == "valid" for s in hold) <= 24


def test_delayed_plan_moves_every_source_but_the_clock():
    symbols = stimulus.plan(stimulus.PLANS["reset_hold"])
    plain = stimulus.include_text(symbols)
    moved = stimulus.include_text(symbols, release_after="release_earliest")
    assert "plan_delay" not in plain
    lines = {line.split()[0]: line for line in moved.splitlines() if line[:1] in ("v", "b")}
    assert "plan_delay" not in lines["vclk"]
    for name in ("vrst", "vmode", "vbits"):
        assert lines[name].endswith(" td={plan_delay}")
    for name in ("btpl_p", "brx_p"):
        assert "time" not in lines[name].replace("(time-{plan_delay})", "")
    assert "release_earliest-5.1n" in moved
    assert ".param tstop={207.5n+plan_delay}" in moved
