import math

import numpy as np

from measure import MeasureError
from measure.thd import distortion


def _check(frequency, values, what):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    if frequency.ndim != 1 or len(frequency) < 3 or values.shape != frequency.shape:
        raise MeasureError(f"{what}: needs matching frequency and value vectors of 3 points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{what}: holds nan or inf")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{what}: frequency must be positive and increasing")
    return frequency, values


def _falls_to(frequency, magnitude, level, what):
    """First frequency where a magnitude falls to a level, interpolated on log scales."""
    below = np.flatnonzero(magnitude <= level)
    if len(below) == 0:
        raise MeasureError(f"{what}: the magnitude never falls to {level:g}")
    i = below[0]
    if i == 0:
        raise MeasureError(f"{what}: the magnitude starts at {level:g} or below")
    x = np.log(frequency[i - 1:i + 1])
    y = np.log(magnitude[i - 1:i + 1])
    return math.exp(x[0] + (math.log(level) - y[0]) * (x[1] - x[0]) / (y[1] - y[0]))


def unity_frequency(frequency, response):
    """Frequency where the magnitude first falls through 1."""
    frequency, response = _check(frequency, response, "unity frequency")
    return _falls_to(frequency, np.abs(response), 1, "unity frequency")


def bandwidth(frequency, response):
    """Frequency where the magnitude first falls 3 dB below its value at the lowest frequency."""
    frequency, response = _check(frequency, response, "bandwidth")
    magnitude = np.abs(response)
    if magnitude[0] <= 0:
        raise MeasureError("bandwidth: the response is zero at the lowest frequency")
    return _falls_to(frequency, magnitude, magnitude[0] / math.sqrt(2), "bandwidth")


def two_poles(frequency, response, high):
    """Gain and two real poles (Hz) of gain / ((1 + jf/p1)(1 + jf/p2)), fitted up to high.

    The gain is the magnitude at the lowest frequency, whose phase must be within a degree of 0.
    1/H - 1/gain = b jf + c (jf)^2 is linear in b and c; weighting each point by |H| makes the
    residual the relative error of H.
    """
    frequency, response = _check(frequency, response, "poles")
    if abs(np.angle(response[0], deg=True)) > 1:
        raise MeasureError(f"poles: the phase at {frequency[0]:g} Hz is {np.angle(response[0], deg=True):.2f}"
                           " degrees, so the lowest frequency is not below the first pole")
    gain = abs(response[0])
    inside = frequency <= high
    if np.count_nonzero(inside) < 4:
        raise MeasureError(f"poles: fewer than 4 points up to {high:g} Hz")
    s = 1j * frequency[inside]
    weight = np.abs(response[inside])
    matrix = np.column_stack([s, s**2]) * weight[:, None]
    target = (1 / response[inside] - 1 / gain) * weight
    (b, c), *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                 np.concatenate([target.real, target.imag]), rcond=None)
    # 1/p1 + 1/p2 and 1/(p1 p2)
    total, product = b * gain, c * gain
    discriminant = total**2 - 4 * product
    if total <= 0 or product <= 0 or discriminant < 0:
        raise MeasureError("poles: the response is not that of two real poles in the left half-plane")
    root = math.sqrt(discriminant)
    return gain, 2 / (total + root), 2 / (total - root)


def capacitance(frequency, admittance, low, high):
    """Mean capacitance Im(Y)/(2 pi f) of an admittance over low..high."""
    frequency, admittance = _check(frequency, admittance, "capacitance")
    inside = (frequency >= low) & (frequency <= high)
    if not np.any(inside):
        raise MeasureError(f"capacitance: no point from {low:g} to {high:g} Hz")
    return float(np.mean(admittance.imag[inside] / (2 * np.pi * frequency[inside])))


def plateau_resistance(frequency, impedance, low, high):
    """Frequency within low..high where the phase of an impedance is nearest zero, and its real part there."""
    frequency, impedance = _check(frequency, impedance, "resistance")
    inside = np.flatnonzero((frequency >= low) & (frequency <= high))
    if len(inside) == 0:
        raise MeasureError(f"resistance: no point from {low:g} to {high:g} Hz")
    best = inside[np.argmin(np.abs(np.angle(impedance[inside])))]
    if impedance[best].real <= 0:
        raise MeasureError("resistance: the impedance has no positive real part")
    return float(frequency[best]), float(impedance[best].real)


def resistance_at(frequency, impedance, point):
    """Real part of an impedance at a frequency, interpolated on a log scale."""
    frequency, impedance = _check(frequency, impedance, "resistance")
    if not frequency[0] <= point <= frequency[-1]:
        raise MeasureError(f"resistance: {point:g} Hz is outside the data")
    value = float(np.interp(math.log(point), np.log(frequency), impedance.real))
    if value <= 0:
        raise MeasureError("resistance: the impedance has no positive real part")
    return value


def referred(frequency, output_density, gain_frequency, gain):
    """Output noise density over the magnitude of a gain, interpolated on log scales."""
    frequency, output_density = _check(frequency, output_density, "referred noise")
    gain_frequency, gain = _check(gain_frequency, gain, "referred noise gain")
    if frequency[0] < gain_frequency[0] or frequency[-1] > gain_frequency[-1]:
        raise MeasureError("referred noise: the gain does not cover the noise frequencies")
    magnitude = np.abs(gain)
    if np.any(magnitude <= 0):
        raise MeasureError("referred noise: the gain is zero somewhere")
    log_gain = np.interp(np.log(frequency), np.log(gain_frequency), np.log(magnitude))
    return output_density / np.exp(log_gain)


def white_and_flicker(frequency, density, low, high):
    """White level (V/sqrt(Hz)) and 1/f corner (Hz) of density^2 = white^2 (1 + corner/f) over low..high.

    Each point is weighted by 1/density^2, so the fit holds the relative error of the power.
    """
    frequency, density = _check(frequency, density, "noise fit")
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"noise fit: fewer than 3 points from {low:g} to {high:g} Hz")
    if np.any(density[inside] <= 0):
        raise MeasureError("noise fit: the density must be positive")
    power = density[inside] ** 2
    matrix = np.column_stack([np.ones(len(power)), 1 / frequency[inside]]) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones(len(power)), rcond=None)
    # a corner below a billionth of the lowest frequency is rounding of a white density
    if white <= 0 or flicker / white < -1e-9 * low:
        raise MeasureError("noise fit: the density is not white noise plus 1/f noise")
    return math.sqrt(white), max(flicker / white, 0.0)


def record(time, values, what):
    """time and values as float vectors of one record, or an error naming what was asked."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape or len(time) < 3:
        raise MeasureError(f"{what}: needs matching time and value vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))) or np.any(np.diff(time) <= 0):
        raise MeasureError(f"{what}: time must increase and values be finite")
    return time, values


def slew_rate(time, values, start):
    """Slope between 20 % and 80 % of the transition from the value at start to the last value."""
    time, values = record(time, values, "slew")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"slew: start {start:g} is outside the data")
    after = time >= start
    time, values = time[after], values[after]
    first, last = np.interp(start, time, values), values[-1]
    step = last - first
    if step == 0:
        raise MeasureError("slew: the output does not move")
    progress = (values - first) / step
    crossings = []
    for level in (0.2, 0.8):
        above = np.flatnonzero(progress >= level)
        if len(above) == 0 or above[0] == 0:
            raise MeasureError(f"slew: the output never passes {100 * level:.0f} % of its step")
        i = above[0]
        crossings.append(np.interp(level, progress[i - 1:i + 1], time[i - 1:i + 1]))
    return 0.6 * abs(step) / (crossings[1] - crossings[0])


def harmonic(samples, cycles, harmonic):
    """A harmonic over the fundamental as a complex ratio, its phase taken against that harmonic's
    multiple of the fundamental's phase."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if samples.ndim != 1 or count < 3 or not np.all(np.isfinite(samples)):
        raise MeasureError("harmonic: needs a vector of finite samples")
    spectrum = np.fft.fft(samples)
    fundamental = spectrum[cycles % count]
    tone = spectrum[harmonic * cycles % count]
    if fundamental == 0 or tone == 0:
        raise MeasureError(f"harmonic {harmonic} or the fundamental is zero")
    return complex(abs(tone) / abs(fundamental) * np.exp(1j * np.angle(tone / fundamental**harmonic)))


def harmonic_phase(samples, cycles, harmonic_number):
    """Phase (degrees) of a harmonic against that harmonic's multiple of the fundamental's phase."""
    return float(np.angle(harmonic(samples, cycles, harmonic_number), deg=True))


def cubic(samples, cycles):
    """Coefficient k of y = x - k x^3 that gives the third harmonic of coherent samples.

    The magnitude comes from HD3 and the fundamental, the sign from the third harmonic's phase:
    a compressive term (k > 0) puts it opposite the fundamental's cube.
    """
    figures = dict(distortion(samples, cycles))
    amplitude = figures["amplitude_vpp"] / 2
    ratio = 10 ** (figures["hd3_db"] / 20)
    phase = harmonic_phase(samples, cycles, 3)
    sign = 1 if math.cos(math.radians(phase)) < 0 else -1
    # x = X cos gives a fundamental X (1 - 3u) and a third harmonic -u X with u = k X^2 / 4
    signed = sign * ratio
    u = signed / (1 + 3 * signed)
    return 4 * u * (1 - 3 * u) ** 2 / amplitude**2, figures["hd3_db"], phase


def magnitude_terms(target, base, columns, iterations=50):
    """Real coefficients c for which |base + columns @ c| equals |target| at every point.

    base and target are complex ratios, and each column holds how a coefficient moves base. The
    points and coefficients are as many; the phases are left to fall where they do. Newton's method
    runs on the logarithms of the magnitudes, from the least-squares fit of the complex values.
    """
    target = np.asarray(target, dtype=complex)
    base = np.asarray(base, dtype=complex)
    columns = np.asarray(columns, dtype=complex)
    if target.ndim != 1 or base.shape != target.shape or columns.shape != (len(target), len(target)):
        raise MeasureError("magnitude terms: needs a target, a base and a square matrix of columns")
    if not (np.all(np.isfinite(target)) and np.all(np.isfinite(base)) and np.all(np.isfinite(columns))):
        raise MeasureError("magnitude terms: holds nan or inf")
    if np.any(target == 0) or np.any(base == 0):
        raise MeasureError("magnitude terms: a point is zero")
    goal = np.log(np.abs(target))
    # start from the coefficients nearest to the target's complex values, each point by its relative error
    weight = 1 / np.abs(target)
    matrix = columns * weight[:, None]
    residual = (target - base) * weight
    try:
        coefficients, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                           np.concatenate([residual.real, residual.imag]), rcond=None)
    except np.linalg.LinAlgError:
        raise MeasureError("magnitude terms: the columns set no coefficients") from None
    for _ in range(iterations):
        value = base + columns @ coefficients
        if np.any(value == 0):
            break
        error = goal - np.log(np.abs(value))
        if np.max(np.abs(error)) < 1e-9:
            return coefficients
        slope = (np.conj(value)[:, None] * columns).real / np.abs(value)[:, None] ** 2
        try:
            coefficients = coefficients + np.linalg.solve(slope, error)
        except np.linalg.LinAlgError:
            break
    raise MeasureError("magnitude terms: no coefficients give the target's magnitudes")


def loop_gain(frequency, unity, pole, zero, doublet_zero, doublet_pole):
    """T = (wu/s) (1 + s/wz)/(1 + s/wp) (1 + s/zd)/(1 + s/pd), all in Hz; a zero at inf is absent."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return (2 * np.pi * unity / s * (1 + s / (2 * np.pi * zero)) / (1 + s / (2 * np.pi * pole))
            * (1 + s / (2 * np.pi * doublet_zero)) / (1 + s / (2 * np.pi * doublet_pole)))


def fit_loop_gain(frequency, loop, start):
    """The five frequencies of loop_gain that fit a loop gain best, from a start.

    The fit runs Levenberg-Marquardt on the logarithm of the loop gain, so every point counts by
    its relative error. Logarithmic frequencies keep the poles and the doublet's zero in the left
    half-plane; the zero is fitted as its reciprocal, which may take either sign.
    """
    frequency, loop = _check(frequency, loop, "loop gain")
    if len(frequency) < 6:
        raise MeasureError("loop gain: fewer than 6 points")
    if np.any(loop == 0):
        raise MeasureError("loop gain: zero somewhere")
    try:
        start = [float(value) for value in start]
    except (TypeError, ValueError):
        raise MeasureError("loop gain: the start is not five numbers") from None
    if len(start) != 5 or not all(value > 0 for i, value in enumerate(start) if i != 2) or start[2] == 0:
        raise MeasureError("loop gain: the start needs five frequencies, all but the zero above 0 Hz")
    scale = 2 * np.pi * frequency[-1]

    def unpack(x):
        return np.exp(x[0]), np.exp(x[1]), scale / x[2] if x[2] else math.inf, np.exp(x[3]), np.exp(x[4])

    def residual(x):
        error = np.log(loop_gain(frequency, *unpack(x)) / loop)
        return np.concatenate([error.real, error.imag])

    x = np.array([math.log(start[0]), math.log(start[1]), scale / start[2], math.log(start[3]),
                  math.log(start[4])])
    error = residual(x)
    cost = error @ error
    damping = 1e-3
    for _ in range(500):
        jacobian = np.empty((len(error), len(x)))
        for k in range(len(x)):
            probe = x.copy()
            probe[k] += 1e-7
            jacobian[:, k] = (residual(probe) - error) / 1e-7
        normal = jacobian.T @ jacobian
        if not np.all(np.isfinite(normal)):
            raise MeasureError("loop gain: the fit ran out of range")
        # a doublet whose pole and zero meet leaves a direction that the data do not set; the
        # least-squares step leaves it where it is
        shift = damping * (np.diag(np.diag(normal)) + 1e-12 * np.trace(normal) * np.eye(len(x)))
        step, *_ = np.linalg.lstsq(normal + shift, -jacobian.T @ error, rcond=None)
        trial = x + step
        trial_error = residual(trial)
        trial_cost = trial_error @ trial_error
        if np.isfinite(trial_cost) and trial_cost <= cost:
            converged = cost - trial_cost <= 1e-12 * cost or np.max(np.abs(step)) < 1e-10
            x, error, cost = trial, trial_error, trial_cost
            damping = max(damping / 3, 1e-12)
            if converged:
                return tuple(float(value) for value in unpack(x))
        else:
            damping *= 4
            if damping > 1e12:
                return tuple(float(value) for value in unpack(x))
    raise MeasureError("loop gain: the fit did not converge")


def common_mode_loop(frequency, response, low, high, start=None):
    """The five frequencies of loop_gain (unity, pole, zero, doublet zero, doublet pole) whose
    closed response g T/(1 + T) fits a response over low..high, g being its value at the lowest
    frequency. A zero below 0 Hz lies in the right half-plane.

    The fit is made on T = H/(g - H), so the doublet, which the closed response shows only divided
    by 1 + T, weighs as much as the crossover. It starts from start, or else from the linear fit
    of 1/T (wu + s wu/wz) = s (1 + s/wp) with a doublet at high/6 and high/20.
    """
    frequency, response = _check(frequency, response, "common-mode loop")
    if abs(np.angle(response[0], deg=True)) > 1:
        raise MeasureError(f"common-mode loop: the phase at {frequency[0]:g} Hz is "
                           f"{np.angle(response[0], deg=True):.2f} degrees, not near 0")
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 6:
        raise MeasureError(f"common-mode loop: fewer than 6 points from {low:g} to {high:g} Hz")
    frequency = frequency[inside]
    denominator = abs(response[0]) - response[inside]
    if np.any(response[inside] == 0) or np.any(denominator == 0):
        raise MeasureError("common-mode loop: the response is zero or at its low-frequency value somewhere")
    loop = response[inside] / denominator
    if start is None:
        # s in units of 2 pi high, so that the columns are of like size
        s = 1j * frequency / high
        weight = 1 / np.abs(s)
        for _ in range(2):
            matrix = np.column_stack([1 / loop, s / loop, -s**2]) * weight[:, None]
            target = s * weight
            (unity, lead, lag), *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                                     np.concatenate([target.real, target.imag]), rcond=None)
            weight = 1 / np.abs((unity + lead * s) / loop)
        if unity <= 0 or lag <= 0:
            raise MeasureError("common-mode loop: the response is not that of an integrator behind a pole")
        start = (unity * high, high / lag, unity * high / lead if lead else math.inf, high / 6, high / 20)
    return fit_loop_gain(frequency, loop, start)


def dynamic_range(full_scale_vpp, noise_rms):
    """Full-scale sine (rms) over the rms noise, in dB."""
    if not full_scale_vpp > 0 or not noise_rms > 0:
        raise MeasureError("dynamic range: full scale and noise must be positive")
    return 20 * math.log10(full_scale_vpp / (2 * math.sqrt(2)) / noise_rms)
