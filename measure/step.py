import numpy as np

from measure import ArgumentParser, MeasureError, run
from measure.wrdata import at, read


def progress(time, values, step_at):
    """Step size and the signal's way toward its final value after the step, rising in either sign."""
    if not time[0] <= step_at < time[-1]:
        raise MeasureError(f"instant {step_at:g} is outside the data ({time[0]:g} to {time[-1]:g})")
    initial = at(time, values, step_at)
    step = values[-1] - initial
    if step == 0 or abs(step) < 1e-6 * np.max(np.abs(values)):
        raise MeasureError(f"the step of {step:g} is too small to measure")
    after = time > step_at
    return abs(step), time[after], (values[after] - initial) * np.sign(step)


def overshoot(time, values, step_at):
    """Largest excursion past the final value after the step, in % of the step."""
    step, _, way = progress(time, values, step_at)
    return max(np.max(way) - step, 0.0) / step * 100


def settling(time, values, step_at, band):
    """Time from the step until the signal stays within band times the step of its final value."""
    if not 0 < band < 1:
        raise MeasureError(f"band {band:g} must lie between 0 and 1")
    step, instants, way = progress(time, values, step_at)
    outside = np.flatnonzero(np.abs(way - step) > band * step)
    if outside.size == 0:
        return 0.0
    last = outside[-1]

    # crossing into the band, between the last point outside and the next
    error = np.abs(way - step) - band * step
    left, right = instants[last], instants[last + 1]
    share = error[last] / (error[last] - error[last + 1])
    return left + share * (right - left) - step_at


def main(argv):
    parser = ArgumentParser(prog="measure.step")
    parser.add_argument("file")
    parser.add_argument("--column", required=True)
    parser.add_argument("--at", type=float, required=True)
    parser.add_argument("--band", type=float, required=True)
    parser.add_argument("--prefix", required=True)
    args = parser.parse_args(argv)

    time, values = read(args.file, ["time", args.column])
    return [(f"{args.prefix}_overshoot_pct", overshoot(time, values, args.at)),
            (f"{args.prefix}_settle_us", settling(time, values, args.at, args.band) * 1e6)]


if __name__ == "__main__":
    run("measure.step", main)
