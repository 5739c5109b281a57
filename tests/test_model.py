# ============================================================================
# test_model.py   leading-edge crossings of the predicted pulse
# ============================================================================

import math

import numpy as np
import pytest

from sylph.model import THRESHOLD_V, ModelError, edge, threshold_edge

STEP = 2e-12


def ramp(peak, start=1e-9, rise=2e-9, stop=10e-9):
    """A triangle from 0 V: a straight rise to peak over rise, then a fall of twice that."""
    times = np.arange(0, stop, STEP)
    local = times - start
    shape = np.where(local < 0, 0.0, np.where(local < rise, local / rise, 1 - (local - rise) / (2 * rise)))
    return times, peak * np.maximum(shape, 0.0)


# ----------------------------------------------------------------------------
# Threshold crossing
# ----------------------------------------------------------------------------

def test_threshold_crossing_on_a_straight_rise():
    times, out = ramp(15e-3)
    when, slope = threshold_edge(times, out)
    assert when == pytest.approx(1e-9 + 2e-9 * THRESHOLD_V / 15e-3, abs=1e-15)
    assert slope == pytest.approx(15e-3 / 2e-9, rel=1e-9)


def test_threshold_crossing_between_a_sample_just_below_and_one_just_above():
    times = np.arange(6) * STEP
    out = np.array([0.0, 1e-3, THRESHOLD_V - 1e-6, THRESHOLD_V + 3e-6, 8e-3, 6e-3])
    when, slope = threshold_edge(times, out)
    assert when == pytest.approx(2.25 * STEP, rel=1e-9)
    assert slope == pytest.approx(4e-6 / STEP, rel=1e-9)


def test_threshold_crossing_on_a_sample_at_the_threshold():
    times = np.arange(5) * STEP
    out = np.array([0.0, 2e-3, THRESHOLD_V, 5e-3, 1e-3])
    assert threshold_edge(times, out) == (pytest.approx(2 * STEP), pytest.approx(1e-3 / STEP))


def test_pulse_peaking_just_above_the_threshold_has_a_crossing():
    times, out = ramp(1.001 * THRESHOLD_V)
    when, slope = threshold_edge(times, out)
    assert when == pytest.approx(1e-9 + 2e-9 / 1.001, abs=1e-15)
    assert slope == pytest.approx(1.001 * THRESHOLD_V / 2e-9, rel=1e-9)


@pytest.mark.parametrize("peak", [0.999 * THRESHOLD_V, THRESHOLD_V, 0.0, -5e-3])
def test_pulse_peaking_at_or_below_the_threshold_fails(peak):
    times, out = ramp(peak)
    with pytest.raises(ModelError, match=r"not above the threshold of 3\.000 mV, so it has no threshold crossing"):
        threshold_edge(times, out)


def test_pulse_starting_above_the_threshold_has_no_crossing():
    times, out = ramp(15e-3)
    with pytest.raises(ModelError, match="no crossing of the 3.000 mV threshold on its leading edge"):
        threshold_edge(times, out + 4e-3)


def test_threshold_crossing_follows_the_level_asked_for():
    times, out = ramp(15e-3)
    assert threshold_edge(times, out, 6e-3)[0] == pytest.approx(1e-9 + 2e-9 * 6e-3 / 15e-3, abs=1e-15)


@pytest.mark.parametrize("threshold", [0.0, -3e-3, math.nan, math.inf, None, "3m"])
def test_threshold_that_is_not_a_positive_number_fails(threshold):
    times, out = ramp(15e-3)
    with pytest.raises(ModelError, match="is not a positive number"):
        threshold_edge(times, out, threshold)


# ----------------------------------------------------------------------------
# Garbled pulse, at the threshold and at a fraction of the amplitude
# ----------------------------------------------------------------------------

def garbled():
    times, out = ramp(15e-3)
    with_nan = out.copy()
    with_nan[700] = math.nan
    with_inf = out.copy()
    with_inf[10] = math.inf
    backwards = times.copy()
    backwards[[600, 601]] = backwards[[601, 600]]
    return [
        ("empty", [], [], "not two equal rows"),
        ("one sample", [0.0], [1e-2], "not two equal rows"),
        ("unequal", times, out[:-1], "not two equal rows"),
        ("two rows", np.vstack([times, times]), np.vstack([out, out]), "not two equal rows"),
        ("text", times, ["a"] * len(times), "not a pair of number arrays"),
        ("nan", times, with_nan, "not a finite number"),
        ("inf", times, with_inf, "not a finite number"),
        ("times out of order", backwards, out, "times of the pulse do not rise"),
    ]


@pytest.mark.parametrize("name, times, out, message", garbled(), ids=[case[0] for case in garbled()])
def test_garbled_pulse_fails_at_the_threshold_and_at_40_percent(name, times, out, message):
    with pytest.raises(ModelError, match=message):
        threshold_edge(times, out)
    with pytest.raises(ModelError, match=message):
        edge(times, out, 0.4)


def test_fraction_crossing_on_a_straight_rise():
    times, out = ramp(15e-3)
    when, slope = edge(times, out, 0.4)
    assert when == pytest.approx(1e-9 + 0.8e-9, abs=1e-15)
    assert slope == pytest.approx(15e-3 / 2e-9, rel=1e-9)


@pytest.mark.parametrize("peak", [0.0, -5e-3])
def test_fraction_crossing_of_a_pulse_without_a_peak_fails(peak):
    times, out = ramp(peak)
    with pytest.raises(ModelError, match="no 40% crossing on its leading edge"):
        edge(times, out, 0.4)
