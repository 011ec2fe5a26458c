import math

import numpy as np
import pytest

from conftest import BAD_INPUTS, CASES, assert_fails, command, figures, spoil, write_wrdata
from measure import MeasureError
from measure.step import main, overshoot, settling

STEP_AT = 1e-6
TIME = np.linspace(0, 10e-6, 20001)


def second_order(damping, initial=0.6, step=0.02, natural=2 * math.pi * 2e6):
    t = np.clip(TIME - STEP_AT, 0, None)
    ringing = natural * math.sqrt(1 - damping**2)
    decay = np.exp(-damping * natural * t)
    shape = 1 - decay * (np.cos(ringing * t) + damping / math.sqrt(1 - damping**2) * np.sin(ringing * t))
    return initial + step * shape


def first_order(tau, initial=0.6, step=0.02):
    return initial + step * (1 - np.exp(-np.clip(TIME - STEP_AT, 0, None) / tau))


def peak(damping):
    return 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping**2))


@pytest.mark.parametrize("step", [0.02, -0.02])
def test_two_pole_overshoot(step):
    # damping 0.6: 9.48 % overshoot
    value = overshoot(TIME, second_order(0.6, step=step), STEP_AT)
    assert value == pytest.approx(peak(0.6), abs=0.01)
    assert 9.4 < value < 9.6


def test_no_overshoot():
    assert overshoot(TIME, first_order(0.3e-6), STEP_AT) == 0


@pytest.mark.parametrize("step", [0.02, -0.02])
def test_first_order_settling(step):
    # 1 % of the step is reached after tau ln(100), 1.3816 us for tau 0.3 us
    value = settling(TIME, first_order(0.3e-6, step=step), STEP_AT, 0.01)
    assert value == pytest.approx(0.3e-6 * math.log(100), rel=2e-3)


def test_band_sets_the_time():
    values = first_order(0.3e-6)
    wide = settling(TIME, values, STEP_AT, 0.02)
    narrow = settling(TIME, values, STEP_AT, 0.01)
    assert wide == pytest.approx(0.3e-6 * math.log(50), rel=2e-3)
    assert narrow - wide == pytest.approx(0.3e-6 * math.log(2), rel=1e-2)


def test_last_exit_counts():
    # the signal is inside the band at 2 us, leaves it with a 3 % bump from 4 to 4.5 us, and is back after
    values = first_order(0.1e-6)
    bump = 0.03 * 0.02 * ((TIME >= 4e-6) & (TIME < 4.5e-6))
    value = settling(TIME, values + bump, STEP_AT, 0.01)
    assert value == pytest.approx(3.5e-6, abs=1e-9)


def test_overshoot_and_creep():
    # 19 % above the final value that then creeps in with 0.4 us: 1 % is reached after 0.4 us ln(19)
    t = np.clip(TIME - STEP_AT, 0, None)
    values = 0.6 + 0.02 * np.where(TIME > STEP_AT, 1 + 0.19 * np.exp(-t / 0.4e-6) - 1.19 * np.exp(-t / 1e-9), 0)
    # the peak comes 8 ns after the step, when 2 % of the excess has crept away
    assert overshoot(TIME, values, STEP_AT) == pytest.approx(18.6, abs=0.1)
    assert settling(TIME, values, STEP_AT, 0.01) == pytest.approx(0.4e-6 * math.log(19), rel=1e-2)


def test_ngspice_rlc():
    # 150 Ohm, 25 uH, 1 nF: damping 0.4743, natural frequency 6.325 Mrad/s
    result = figures(command("step", CASES / "rlc_step.txt", "--column", "v(out)", "--at", 1e-6,
                             "--band", 0.01, "--prefix", "cm"))
    assert result["cm_overshoot_pct"] == pytest.approx(peak(0.4743416), abs=0.1)
    # the envelope exp(-damping wn t) falls to 1 % near 1.54 us; a swing's peak can only end it earlier
    assert 1.0 < result["cm_settle_us"] < 1.6


def test_file(tmp_path):
    path = write_wrdata(tmp_path / "step.txt", {"time": TIME, "cm": second_order(0.6)})
    result = main([str(path), "--column", "cm", "--at", str(STEP_AT), "--band", "0.01", "--prefix", "cm"])
    assert [name for name, _ in result] == ["cm_overshoot_pct", "cm_settle_us"]
    assert result[0][1] == pytest.approx(peak(0.6), abs=0.01)
    assert 0.2 < result[1][1] < 1


@pytest.mark.parametrize("step", [0, 1e-9])
def test_step_too_small(step):
    with pytest.raises(MeasureError, match="too small"):
        overshoot(TIME, first_order(0.3e-6, step=step), STEP_AT)


@pytest.mark.parametrize("step_at", [-1e-6, 10e-6, 11e-6])
def test_step_outside_data(step_at):
    with pytest.raises(MeasureError, match="outside the data"):
        settling(TIME, first_order(0.3e-6), step_at, 0.01)


@pytest.mark.parametrize("band", [0, -0.01, 1])
def test_bad_band(band):
    with pytest.raises(MeasureError, match="band"):
        settling(TIME, first_order(0.3e-6), STEP_AT, band)


@pytest.mark.parametrize("kind", BAD_INPUTS)
def test_bad_input(tmp_path, kind):
    path = spoil(write_wrdata(tmp_path / "step.txt", {"time": TIME, "cm": second_order(0.6)}), kind)
    assert_fails(command("step", path, "--column", "cm", "--at", STEP_AT, "--band", 0.01, "--prefix", "cm"))
