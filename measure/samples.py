import numpy as np

from measure import ArgumentParser, MeasureError, run
from measure.wrdata import at, read, sample

STEADY = 1e-3


def steady(time, expected, instant, window, value):
    """True when expected stays within STEADY of value over [instant - window, instant]."""
    inside = (time >= instant - window) & (time <= instant)
    ends = at(time, expected, [instant - window, instant], what="track phase start")
    span = np.concatenate((expected[inside], ends))
    return np.max(np.abs(span - value)) <= STEADY


def held_ready(time, ready, instant, window):
    """True when ready stays above one half over [instant - window, instant]."""
    inside = (time >= instant - window) & (time <= instant)
    ends = at(time, ready, [instant - window, instant], what="track phase start")
    return np.min(np.concatenate((ready[inside], ends))) > 0.5


def sample_error(time, sampled, expected, start, period, phase, count, full_scale, ready=None):
    """Worst error in % of full scale, the number of samples counted and the worst instant.

    Sample k tracks from start + k*period and is taken phase later. It counts where the expected
    output stays steady through that track phase and, with ready given, ready stays high through it.
    """
    if phase <= 0:
        raise MeasureError("the phase must be positive, since the track phase ends there")
    if full_scale <= 0:
        raise MeasureError("the full scale must be positive")
    instants, samples = sample(time, sampled, start, period, phase, count)
    targets = at(time, expected, instants)
    counted = [k for k in range(count) if steady(time, expected, instants[k], phase, targets[k])]
    if ready is not None:
        counted = [k for k in counted if held_ready(time, ready, instants[k], phase)]
    if len(counted) < 4:
        raise MeasureError(f"only {len(counted)} samples fall where the expected output is steady")

    errors = np.abs(samples[counted] - targets[counted]) / full_scale * 100
    worst = int(np.argmax(errors))
    return errors[worst], len(counted), instants[counted[worst]]


def main(argv):
    parser = ArgumentParser(prog="measure.samples")
    parser.add_argument("file")
    parser.add_argument("--sample", required=True)
    parser.add_argument("--expect", required=True)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--period", type=float, required=True)
    parser.add_argument("--phase", type=float, required=True)
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--full-scale", type=float, required=True)
    parser.add_argument("--ready")
    parser.add_argument("--name", required=True)
    args = parser.parse_args(argv)

    columns = ["time", args.sample, args.expect] + ([args.ready] if args.ready else [])
    time, sampled, expected, *ready = read(args.file, columns)
    error, counted, instant = sample_error(time, sampled, expected, args.start, args.period,
                                           args.phase, args.count, args.full_scale,
                                           ready[0] if ready else None)
    return [(args.name, error), ("counted_samples", counted), ("worst_time_us", instant * 1e6)]


if __name__ == "__main__":
    run("measure.samples", main)
