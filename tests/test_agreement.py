import math

import numpy as np
import pytest

from measure import MeasureError
from measure import agreement

TIME = np.linspace(0, 11e-6, 22001)
STEPS = [1e-6, 6e-6]


def two_steps(rise, fall, low=-0.4, high=0.4):
    """First-order step up at 1 us with time constant rise, and down at 6 us with fall."""
    values = np.full_like(TIME, low)
    up = (TIME >= 1e-6) & (TIME < 6e-6)
    values[up] = high + (low - high) * np.exp(-(TIME[up] - 1e-6) / rise)
    reached = high + (low - high) * math.exp(-5e-6 / rise)
    down = TIME >= 6e-6
    values[down] = low + (reached - low) * np.exp(-(TIME[down] - 6e-6) / fall)
    return values


def test_settling_times_of_both_steps():
    # a first-order step enters a band b of its final value after tau ln(1/b)
    times = agreement.settling_times(TIME, two_steps(0.16e-6, 0.32e-6), STEPS, 0.001)
    assert times[0] == pytest.approx(0.16e-6 * math.log(1000), rel=2e-3)
    assert times[1] == pytest.approx(0.32e-6 * math.log(1000), rel=2e-3)


def test_settling_times_wider_band():
    times = agreement.settling_times(TIME, two_steps(0.05e-6, 0.05e-6, 0.59, 0.61), STEPS, 0.01)
    assert times == pytest.approx([0.05e-6 * math.log(100)] * 2, rel=2e-3)


@pytest.mark.parametrize("instants", [[], [6e-6, 1e-6], [1e-6, 1e-6], [1e-6, "x"], [1e-6, math.nan]])
def test_settling_times_bad_instants(instants):
    with pytest.raises(MeasureError):
        agreement.settling_times(TIME, two_steps(0.1e-6, 0.1e-6), instants, 0.001)


@pytest.mark.parametrize("spoil", ["nan", "backwards", "short", "flat", "outside"])
def test_settling_times_bad_record(spoil):
    time, values, instants = TIME.copy(), two_steps(0.1e-6, 0.1e-6), STEPS
    if spoil == "nan":
        values[100] = np.nan
    elif spoil == "backwards":
        time[[100, 101]] = time[[101, 100]]
    elif spoil == "short":
        values = values[:-1]
    elif spoil == "flat":
        values = np.zeros_like(TIME)
    elif spoil == "outside":
        instants = [1e-6, 20e-6]
    with pytest.raises(MeasureError):
        agreement.settling_times(time, values, instants, 0.001)


def test_relative_error():
    assert agreement.relative_error_pct(1.1, 1.0) == pytest.approx(10)
    assert agreement.relative_error_pct(0.9, 1.0) == pytest.approx(-10)
    # a factor of 2 either way
    assert agreement.relative_error_pct(2.0, 1.0) == pytest.approx(100)
    assert agreement.relative_error_pct(0.5, 1.0) == pytest.approx(-50)


@pytest.mark.parametrize("model, reference", [(1.0, 0.0), (math.nan, 1.0), (1.0, math.inf), ("x", 1.0),
                                              (None, 1.0)])
def test_relative_error_fails(model, reference):
    with pytest.raises(MeasureError):
        agreement.relative_error_pct(model, reference)


def test_difference_db():
    assert agreement.difference_db(-79.66, -79.15) == pytest.approx(-0.51)
    assert agreement.difference_db(-79.15, -79.66) == pytest.approx(0.51)
    with pytest.raises(MeasureError):
        agreement.difference_db(-79.66, math.nan)
    with pytest.raises(MeasureError):
        agreement.difference_db("abc", -79.15)


@pytest.mark.parametrize("errors, expected", [([3.0, -5.0], -5.0), ([-5.0, 3.0], -5.0), ([5.0, -3.0], 5.0),
                                              ([-3.0, 5.0], 5.0), ([0.5], 0.5)])
def test_worst_either_order(errors, expected):
    assert agreement.worst(errors) == expected


@pytest.mark.parametrize("errors", [[], [1.0, math.nan], [math.inf], ["x"]])
def test_worst_fails(errors):
    with pytest.raises(MeasureError):
        agreement.worst(errors)


@pytest.mark.parametrize("models, references, expected", [([1.05, 0.8], [1.0, 1.0], -20),
                                                          ([0.8, 1.05], [1.0, 1.0], -20),
                                                          ([1.2, 0.95], [1.0, 1.0], 20)])
def test_worst_relative_either_order(models, references, expected):
    assert agreement.worst_relative_pct(models, references) == pytest.approx(expected)


def test_worst_relative_needs_pairs():
    with pytest.raises(MeasureError, match="against"):
        agreement.worst_relative_pct([1.0, 1.1], [1.0])
    with pytest.raises(MeasureError):
        agreement.worst_relative_pct([], [])
