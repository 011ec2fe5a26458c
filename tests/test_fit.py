import math

import numpy as np
import pytest

from measure import MeasureError
from measure import fit

FREQUENCY = np.logspace(0, 9, 181)
GAIN, POLE1, POLE2 = 1244.6, 6.85e3, 14e6


def two_pole(frequency, gain=GAIN, first=POLE1, second=POLE2):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def test_two_poles():
    result = fit.two_poles(FREQUENCY, two_pole(FREQUENCY), 10e6)
    assert result == pytest.approx((GAIN, POLE1, POLE2), rel=1e-6)


def test_two_poles_other_values():
    result = fit.two_poles(FREQUENCY, two_pole(FREQUENCY, 300, 2e3, 50e6), 5e6)
    assert result == pytest.approx((300, 2e3, 50e6), rel=1e-6)


def test_two_poles_complex():
    # a resonance at 1 MHz with a damping of 0.2 has no real poles
    s = 1j * FREQUENCY / 1e6
    with pytest.raises(MeasureError, match="real poles"):
        fit.two_poles(FREQUENCY, 100 / (1 + 0.4 * s + s**2), 10e6)


def test_two_poles_starts_above_the_first_pole():
    frequency = np.logspace(4, 9, 101)
    with pytest.raises(MeasureError, match="lowest frequency"):
        fit.two_poles(frequency, two_pole(frequency), 10e6)


def test_two_poles_too_few_points():
    with pytest.raises(MeasureError, match="fewer than 4"):
        fit.two_poles(FREQUENCY, two_pole(FREQUENCY), 1.2)


def test_unity_frequency():
    # a single pole has exactly -20 dB a decade, which the log interpolation follows
    response = 1000 / (1 + 1j * FREQUENCY / 1e3)
    assert fit.unity_frequency(FREQUENCY, response) == pytest.approx(1e3 * math.sqrt(1000**2 - 1), rel=1e-6)


def test_unity_frequency_never_crossed():
    with pytest.raises(MeasureError, match="never"):
        fit.unity_frequency(FREQUENCY[:50], 1000 / (1 + 1j * FREQUENCY[:50] / 1e3))
    with pytest.raises(MeasureError, match="starts"):
        fit.unity_frequency(FREQUENCY, 0.5 / (1 + 1j * FREQUENCY / 1e3))


def test_bandwidth():
    frequency = np.logspace(3, 8, 1001)
    response = 0.95 / (1 + 1j * frequency / 4.7e6)
    assert fit.bandwidth(frequency, response) == pytest.approx(4.7e6, rel=1e-4)


def test_bandwidth_never_falls():
    with pytest.raises(MeasureError, match="never"):
        fit.bandwidth(FREQUENCY, np.ones_like(FREQUENCY))


def test_capacitance():
    admittance = 1e-7 + 2j * np.pi * FREQUENCY * 520e-15
    assert fit.capacitance(FREQUENCY, admittance, 1e5, 1e7) == pytest.approx(520e-15, rel=1e-12)
    with pytest.raises(MeasureError, match="no point"):
        fit.capacitance(FREQUENCY, admittance, 2e9, 3e9)


def test_plateau_resistance():
    # a series resistance, inductance and capacitance is real at its resonance
    omega = 2 * np.pi * FREQUENCY
    impedance = 1500 + 1j * (omega * 1e-3 - 1 / (omega * 1e-9))
    resonance = 1 / (2 * np.pi * math.sqrt(1e-12))
    frequency, resistance = fit.plateau_resistance(FREQUENCY, impedance, 1e3, 1e7)
    assert resistance == pytest.approx(1500, rel=1e-12)
    assert frequency == pytest.approx(resonance, rel=0.07)
    assert fit.resistance_at(FREQUENCY, impedance, 2e5) == pytest.approx(1500, rel=1e-12)


def test_plateau_resistance_negative():
    with pytest.raises(MeasureError, match="positive real"):
        fit.plateau_resistance(FREQUENCY, -100 + 0 * FREQUENCY, 1e3, 1e7)
    with pytest.raises(MeasureError, match="outside"):
        fit.resistance_at(FREQUENCY, 100 + 0 * FREQUENCY, 1e10)


def test_referred():
    gain_frequency = np.logspace(0, 9, 1801)
    gain = 1000 / (1 + 1j * gain_frequency / 1e4)
    frequency = np.logspace(1, 6, 101)
    density = 10e-9 * np.sqrt(1 + 1e3 / frequency)
    output = density * np.abs(1000 / (1 + 1j * frequency / 1e4))
    assert fit.referred(frequency, output, gain_frequency, gain) == pytest.approx(density, rel=1e-4)


def test_referred_outside_the_gain():
    with pytest.raises(MeasureError, match="cover"):
        fit.referred(FREQUENCY, np.ones_like(FREQUENCY), FREQUENCY[10:], np.ones_like(FREQUENCY[10:]))


def test_white_and_flicker():
    frequency = np.logspace(1, 6, 101)
    density = 15.4e-9 * np.sqrt(1 + 20.5e3 / frequency)
    assert fit.white_and_flicker(frequency, density, 10, 100e3) == pytest.approx((15.4e-9, 20.5e3), rel=1e-9)


def test_white_only():
    frequency = np.logspace(1, 6, 101)
    white, corner = fit.white_and_flicker(frequency, np.full_like(frequency, 8e-9), 10, 100e3)
    assert white == pytest.approx(8e-9, rel=1e-12)
    assert corner == pytest.approx(0, abs=1e-6)


def test_white_and_flicker_falling_power():
    # a 1/f term of -1 mHz is beyond rounding, so the density is not white plus 1/f noise
    frequency = np.logspace(1, 6, 101)
    with pytest.raises(MeasureError, match="not white"):
        fit.white_and_flicker(frequency, 8e-9 * np.sqrt(1 - 1e-3 / frequency), 10, 100e3)


def test_white_and_flicker_rising():
    # a density that rises with frequency is not white plus 1/f noise
    frequency = np.logspace(1, 6, 101)
    with pytest.raises(MeasureError, match="not white"):
        fit.white_and_flicker(frequency, 1e-9 * np.sqrt(frequency), 10, 100e3)


def ramp(slope, first, last, start=6e-6, delay=0.3e-6):
    time = np.linspace(0, 12e-6, 12001)
    end = start + delay + (last - first) / slope
    values = np.interp(time, [start + delay, end], [first, last])
    return time, values


def test_slew_rate_rising_and_falling():
    assert fit.slew_rate(*ramp(5.65e6, -1.18, 1.18), 6e-6) == pytest.approx(5.65e6, rel=1e-3)
    assert fit.slew_rate(*ramp(-3e6, 1.1, -1.1), 6e-6) == pytest.approx(3e6, rel=1e-3)


def test_slew_rate_no_step():
    time = np.linspace(0, 12e-6, 101)
    with pytest.raises(MeasureError, match="does not move"):
        fit.slew_rate(time, np.zeros_like(time), 6e-6)
    with pytest.raises(MeasureError, match="outside"):
        fit.slew_rate(time, np.zeros_like(time), 20e-6)


def cubic_samples(k, amplitude=0.4, count=64, cycles=5, phase=0.3):
    x = amplitude * np.cos(2 * np.pi * cycles * np.arange(count) / count + phase)
    return x - k * x**3


@pytest.mark.parametrize("k", [0.0155, -0.0155, 0.07, 2e-4])
def test_cubic(k):
    result, hd3, phase = fit.cubic(cubic_samples(k), 5)
    assert result == pytest.approx(k, rel=1e-9)
    assert abs(phase) == pytest.approx(180 if k > 0 else 0, abs=1e-6)


def test_cubic_folded_harmonic():
    # 25 periods in 64 samples put the third harmonic in bin 11, mirrored
    result, _, _ = fit.cubic(cubic_samples(0.03, count=64, cycles=25), 25)
    assert result == pytest.approx(0.03, rel=1e-9)


def test_cubic_hd3():
    # HD3 of x - k x^3 is k X^2 / 4 over the compressed fundamental
    _, hd3, _ = fit.cubic(cubic_samples(0.0155), 5)
    u = 0.0155 * 0.4**2 / 4
    assert hd3 == pytest.approx(20 * math.log10(u / (1 - 3 * u)), abs=1e-9)


def test_cubic_no_fundamental():
    with pytest.raises(MeasureError):
        fit.cubic(np.zeros(64), 5)


@pytest.mark.parametrize("k", [0.0155, -0.0155])
def test_harmonic(k):
    # the third harmonic of x - k x^3 is k X^2 / 4 over the compressed fundamental, opposite the
    # fundamental's cube when k > 0
    ratio = fit.harmonic(cubic_samples(k), 5, 3)
    u = k * 0.4**2 / 4
    assert abs(ratio) == pytest.approx(abs(u) / (1 - 3 * u), rel=1e-9)
    assert ratio.real == pytest.approx(-abs(ratio) if k > 0 else abs(ratio), rel=1e-9)


def test_harmonic_fails():
    with pytest.raises(MeasureError, match="zero"):
        fit.harmonic(np.zeros(64), 5, 3)
    samples = cubic_samples(0.01)
    samples[3] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        fit.harmonic(samples, 5, 3)


TARGET_BASE = np.array([1e-3 * np.exp(3.1j), 0.8e-3 * np.exp(3.0j)])
COLUMNS = np.array([[-0.043, -0.001 + 0.0064j], [-0.042, 0.0013j]])


@pytest.mark.parametrize("coefficients", [[0.007, 0.1], [-0.007, 0.1], [0.014, -0.05]])
def test_magnitude_terms_known(coefficients):
    target = TARGET_BASE + COLUMNS @ np.array(coefficients)
    assert fit.magnitude_terms(target, TARGET_BASE, COLUMNS) == pytest.approx(coefficients, rel=1e-6)


def test_magnitude_terms_leave_the_phases():
    wanted = TARGET_BASE + COLUMNS @ np.array([0.007, 0.1])
    target = np.abs(wanted) * np.exp(1j * (np.angle(wanted) + [0.3, -0.2]))
    result = fit.magnitude_terms(target, TARGET_BASE, COLUMNS)
    assert np.abs(TARGET_BASE + COLUMNS @ result) == pytest.approx(np.abs(target), rel=1e-8)


@pytest.mark.parametrize("spoil", ["nan", "zero", "singular", "not_square", "unreachable"])
def test_magnitude_terms_fail(spoil):
    target, base, columns = TARGET_BASE * 2, TARGET_BASE, COLUMNS
    if spoil == "nan":
        target = np.array([np.nan, 1e-3])
    elif spoil == "zero":
        target = np.array([0, 1e-3])
    elif spoil == "singular":
        columns = np.zeros((2, 2))
    elif spoil == "not_square":
        columns = np.ones((2, 3))
    elif spoil == "unreachable":
        # |1 + jc| never falls below 1
        target, base, columns = np.array([0.5, 0.5]), np.array([1.0, 1.0]), np.array([[1j, 0], [0, 1j]])
    with pytest.raises(MeasureError, match="magnitude terms"):
        fit.magnitude_terms(target, base, columns)


def loop_response(frequency, unity=3e6, pole=12e6, zero=-60e6, doublet_zero=1.4e6, doublet_pole=1.2e6,
                  gain=1.0035):
    s = 2j * np.pi * frequency
    loop = (2 * np.pi * unity / s * (1 + s / (2 * np.pi * zero)) / (1 + s / (2 * np.pi * pole))
            * (1 + s / (2 * np.pi * doublet_zero)) / (1 + s / (2 * np.pi * doublet_pole)))
    return gain * loop / (1 + loop)


@pytest.mark.parametrize("loop", [(3e6, 12e6, -60e6, 1.4e6, 1.2e6), (3e6, 12e6, 40e6, 2.3e6, 2.0e6),
                                  (1.5e6, 8e6, -200e6, 0.5e6, 0.6e6), (4e6, 6e6, 9e6, 1.3e6, 1.1e6)])
def test_common_mode_loop(loop):
    result = fit.common_mode_loop(FREQUENCY, loop_response(FREQUENCY, *loop), 4e4, 8e6)
    assert result == pytest.approx(loop, rel=1e-5)


def test_common_mode_loop_from_a_start():
    loop = (3.1e6, 13e6, -100e6, 2.3e6, 2.0e6)
    start = (3e6, 12e6, -80e6, 2e6, 1.9e6)
    result = fit.common_mode_loop(FREQUENCY, loop_response(FREQUENCY, *loop), 4e4, 8e6, start)
    assert result == pytest.approx(loop, rel=1e-5)


def test_common_mode_loop_without_zero():
    result = fit.common_mode_loop(FREQUENCY, loop_response(FREQUENCY, zero=math.inf), 4e4, 8e6)
    assert abs(result[2]) > 1e12
    assert result[:2] + result[3:] == pytest.approx((3e6, 12e6, 1.4e6, 1.2e6), rel=1e-5)


def test_common_mode_loop_fails():
    with pytest.raises(MeasureError, match="near 0"):
        fit.common_mode_loop(FREQUENCY[120:], loop_response(FREQUENCY[120:]), 1e7, 1e8)
    with pytest.raises(MeasureError, match="fewer than 6"):
        fit.common_mode_loop(FREQUENCY, loop_response(FREQUENCY), 1e5, 1.2e5)
    # a loop of the wrong sign
    with pytest.raises(MeasureError, match="integrator"):
        fit.common_mode_loop(FREQUENCY, loop_response(FREQUENCY, unity=-3e6), 4e4, 8e6)
    with pytest.raises(MeasureError, match="start"):
        fit.common_mode_loop(FREQUENCY, loop_response(FREQUENCY), 4e4, 8e6, (3e6, 12e6, 1e8, -1e6, 1e6))
    with pytest.raises(MeasureError):
        fit.common_mode_loop(FREQUENCY, loop_response(FREQUENCY)[:-1], 4e4, 8e6)


def test_loop_gain():
    # an integrator alone at its unity-gain frequency, and a doublet that lifts the gain tenfold
    assert abs(fit.loop_gain(3e6, 3e6, math.inf, math.inf, 1e6, 1e6)) == pytest.approx(1, rel=1e-12)
    lifted = fit.loop_gain(1e9, 1e9, math.inf, math.inf, 1e3, 1e4)
    assert abs(lifted) == pytest.approx(10, rel=1e-5)
    assert np.angle(fit.loop_gain(3e6, 3e6, 3e6, math.inf, 1e6, 1e6), deg=True) == pytest.approx(-135)


def test_fit_loop_gain():
    loop = (3.1e6, 13e6, -100e6, 2.3e6, 2.0e6)
    frequency = np.geomspace(4e4, 8e6, 100)
    result = fit.fit_loop_gain(frequency, fit.loop_gain(frequency, *loop), (3e6, 12e6, 1e9, 2e6, 1.8e6))
    assert result == pytest.approx(loop, rel=1e-6)


@pytest.mark.parametrize("spoil", ["start_short", "start_pole", "start_text", "zero_loop", "nan", "few"])
def test_fit_loop_gain_fails(spoil):
    frequency = np.geomspace(4e4, 8e6, 100)
    loop = fit.loop_gain(frequency, 3e6, 12e6, -60e6, 1.4e6, 1.2e6)
    start = (3e6, 12e6, -60e6, 1.4e6, 1.2e6)
    if spoil == "start_short":
        start = start[:4]
    elif spoil == "start_pole":
        start = (3e6, -12e6, -60e6, 1.4e6, 1.2e6)
    elif spoil == "start_text":
        start = ("x", 12e6, -60e6, 1.4e6, 1.2e6)
    elif spoil == "zero_loop":
        loop[10] = 0
    elif spoil == "nan":
        loop[10] = np.nan
    elif spoil == "few":
        frequency, loop = frequency[:5], loop[:5]
    with pytest.raises(MeasureError, match="loop gain"):
        fit.fit_loop_gain(frequency, loop, start)


def test_dynamic_range():
    # 0.8 Vpp is 0.283 V rms, ten thousand times the noise
    assert fit.dynamic_range(0.8, 0.4 / math.sqrt(2) * 1e-4) == pytest.approx(80, abs=1e-9)
    half = 80 - 20 * math.log10(2)
    assert fit.dynamic_range(0.4, 0.4 / math.sqrt(2) * 1e-4) == pytest.approx(half, abs=1e-9)
    with pytest.raises(MeasureError):
        fit.dynamic_range(0.8, 0)


@pytest.mark.parametrize("spoil", ["nan", "backwards", "short", "negative"])
def test_bad_vectors(spoil):
    frequency = FREQUENCY.copy()
    response = two_pole(frequency)
    if spoil == "nan":
        response[40] = np.nan
    elif spoil == "backwards":
        frequency[[40, 41]] = frequency[[41, 40]]
    elif spoil == "short":
        response = response[:-1]
    elif spoil == "negative":
        frequency[0] = -1
    for call in (lambda: fit.two_poles(frequency, response, 10e6),
                 lambda: fit.unity_frequency(frequency, response),
                 lambda: fit.bandwidth(frequency, response),
                 lambda: fit.white_and_flicker(frequency, np.abs(response), 10, 1e5)):
        with pytest.raises(MeasureError):
            call()
