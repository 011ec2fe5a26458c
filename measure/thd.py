import math

import numpy as np

from measure import ArgumentParser, MeasureError, run
from measure.wrdata import read, sample

HARMONICS = range(2, 6)


def folded_bin(harmonic, cycles, count):
    index = harmonic * cycles % count
    return min(index, count - index)


def distortion(samples, cycles):
    """THD, HD2..HD5 in dB and the fundamental's peak-to-peak of coherent samples."""
    count = len(samples)
    if math.gcd(cycles, count) != 1 or not 0 < cycles < count / 2:
        raise MeasureError(f"cycles {cycles} and count {count} must be coprime with cycles below count/2")
    bins = [folded_bin(harmonic, cycles, count) for harmonic in range(1, 6)]
    if 0 in bins or len(set(bins)) < len(bins):
        raise MeasureError(f"harmonics of {cycles} cycles share bins in {count} samples")

    spectrum = np.fft.rfft(samples)
    # the Nyquist bin holds its tone once, every other bin holds half of it
    amplitude = np.abs(spectrum) * 2 / count
    if count % 2 == 0:
        amplitude[count // 2] /= 2

    fundamental = amplitude[cycles]
    if fundamental == 0:
        raise MeasureError("the fundamental is zero")
    # floor an exactly zero harmonic at -300 dB, so that an ideal tone still prints a number
    ratios = [max(amplitude[folded_bin(harmonic, cycles, count)] / fundamental, 1e-15)
              for harmonic in HARMONICS]
    figures = [("thd_db", 10 * math.log10(sum(ratio**2 for ratio in ratios)))]
    figures += [(f"hd{harmonic}_db", 20 * math.log10(ratio)) for harmonic, ratio in zip(HARMONICS, ratios)]
    figures.append(("amplitude_vpp", 2 * fundamental))
    return figures


def main(argv):
    parser = ArgumentParser(prog="measure.thd")
    parser.add_argument("file")
    parser.add_argument("--column", required=True)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--period", type=float, required=True)
    parser.add_argument("--phase", type=float, required=True)
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--tag", help="inserted before each figure's unit, as in thd_g4_db")
    args = parser.parse_args(argv)

    time, values = read(args.file, ["time", args.column])
    _, samples = sample(time, values, args.start, args.period, args.phase, args.count)
    figures = distortion(samples, args.cycles)
    if args.tag:
        figures = [(f"{stem}_{args.tag}_{unit}", value)
                   for (stem, unit), value in ((name.rsplit("_", 1), value) for name, value in figures)]
    return figures


if __name__ == "__main__":
    run("measure.thd", main)
