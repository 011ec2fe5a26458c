import numpy as np

from measure import ArgumentParser, MeasureError, run
from measure.wrdata import read


def integrated_rms(frequency, density, low, high):
    """RMS of a density over low..high, with a power law between adjacent points."""
    if not 0 < low < high:
        raise MeasureError(f"band {low:g} to {high:g} Hz must be positive and increasing")
    if low < frequency[0] or high > frequency[-1]:
        raise MeasureError(
            f"band {low:g} to {high:g} Hz is outside the data ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    first = np.searchsorted(frequency, low, side="right") - 1
    last = np.searchsorted(frequency, high, side="left")
    frequency, density = frequency[first:last + 1], density[first:last + 1]
    if frequency[0] <= 0 or np.any(density <= 0):
        raise MeasureError("frequency and density must be positive over the band")

    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    log_points = np.log(points)
    power = np.exp(np.interp(log_points, np.log(frequency), 2 * np.log(density)))

    # over a segment p = p1 (f/f1)^a integrates to p1 f1 ln(f2/f1) (e^x - 1)/x with x = ln(p2 f2/(p1 f1)),
    # and the factor is 1 at x = 0, which is 1/f noise
    log_ratio = np.diff(log_points)
    x = np.diff(np.log(power * points))
    factor = np.ones_like(x)
    nonzero = x != 0
    factor[nonzero] = np.expm1(x[nonzero]) / x[nonzero]
    return np.sqrt(np.sum(power[:-1] * points[:-1] * log_ratio * factor))

def main(argv):
    parser = ArgumentParser(prog="measure.noise")
    parser.add_argument("file")
    parser.add_argument("--column", required=True)
    parser.add_argument("--low", type=float, required=True)
    parser.add_argument("--high", type=float, required=True)
    parser.add_argument("--name", required=True)
    parser.add_argument("--gain", type=float, default=1.0,
                        help="divide by this gain, to refer an output density to the input")
    args = parser.parse_args(argv)
    if not args.gain > 0:
        raise MeasureError(f"gain {args.gain:g} must be positive")

    frequency, density = read(args.file, ["frequency", args.column])
    return [(args.name, integrated_rms(frequency, density, args.low, args.high) / args.gain * 1e6)]


if __name__ == "__main__":
    run("measure.noise", main)
