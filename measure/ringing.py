import numpy as np

from measure import ArgumentParser, run
from measure.step import progress
from measure.wrdata import read


def first_peak(progress, step, tolerance):
    """Index of the first maximum after the signal passes half the step, or None."""
    # a kick coupled through before the rise would otherwise read as the first peak
    start = int(np.argmax(progress >= step / 2))
    high = None
    for index in range(start, len(progress)):
        value = progress[index]
        if high is None or value > high:
            high, peak = value, index
        elif high - value > tolerance:
            return peak
    return None


def ringing(time, values, step_at):
    """Largest swing back past the final value after the first peak, in % of the step."""
    step, _, way = progress(time, values, step_at)
    way = np.concatenate(([0.0], way))
    peak = first_peak(way, step, 1e-4 * step)
    if peak is None:
        return 0.0
    swing = step - np.min(way[peak:])
    return max(swing, 0.0) / step * 100


def main(argv):
    parser = ArgumentParser(prog="measure.ringing")
    parser.add_argument("file")
    parser.add_argument("--column", required=True)
    parser.add_argument("--at", type=float, required=True)
    parser.add_argument("--name", required=True)
    args = parser.parse_args(argv)

    time, values = read(args.file, ["time", args.column])
    return [(args.name, ringing(time, values, args.at))]


if __name__ == "__main__":
    run("measure.ringing", main)
