import argparse
import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.wrdata import read  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
SHADES = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}

# row, parameter, conditions; the order of the datasheet
CHARACTERISTICS = [
    ("supply_current", "Supply current, vdd", "at rest"),
    ("gain_error_g2", "Gain error, gain 2", "1 kHz, from the sensor's open-circuit voltage"),
    ("gain_error_g4", "Gain error, gain 4", "1 kHz, from the sensor's open-circuit voltage"),
    ("gain_error_g8", "Gain error, gain 8", "1 kHz, from the sensor's open-circuit voltage"),
    ("gain_error_g2_mismatch", "Gain error, gain 2, mismatch", "mean and 3 sigma, 20 samples"),
    ("gain_error_g4_mismatch", "Gain error, gain 4, mismatch", "mean and 3 sigma, 20 samples"),
    ("gain_error_g8_mismatch", "Gain error, gain 8, mismatch", "mean and 3 sigma, 20 samples"),
    ("bandwidth_g4", "Bandwidth, gain 4", "-3 dB"),
    ("bandwidth_g8", "Bandwidth, gain 8", "-3 dB"),
    ("thd_g4", "Total harmonic distortion", "gain 4, 20 kHz, 0.8 Vpp differential"),
    ("thd", "Total harmonic distortion", "gain 8, 20 kHz, 0.8 Vpp differential"),
    ("noise_g8", "Input-referred noise", "gain 8, 100 Hz to 100 kHz, by .noise"),
    ("sampled_noise", "Input-referred noise, as sampled", "gain 8, 100 Hz to 100 MHz, by .noise"),
    ("dynamic_range", "Dynamic range", "gain 8, full-scale sine against the noise to 100 kHz"),
    ("sampled_dynamic_range", "Dynamic range, as sampled", "gain 8, full-scale sine against the sampled noise"),
    ("offset_sigma", "Input offset", "sigma, 20 samples"),
    ("output_cm", "Output common mode minus vcm", "vcm = 0.6 V"),
    ("output_cm_mismatch", "Output common mode, mismatch", "mean and 3 sigma, 20 samples"),
    ("sensor_cm_low_gain_error_g8", "Gain error, gain 8", "sensor common mode 0.50 V"),
    ("sensor_cm_high_gain_error_g8", "Gain error, gain 8", "sensor common mode 0.75 V"),
    ("sensor_cm_low_output_cm", "Output common mode minus vcm", "sensor common mode 0.50 V"),
    ("sensor_cm_high_output_cm", "Output common mode minus vcm", "sensor common mode 0.75 V"),
    ("psrr_mismatch", "Supply rejection, differential", "10 kHz, input-referred, 20 samples"),
    ("psrr_common_mode", "Supply rejection, common mode", "10 kHz, at the output"),
    ("dm_phase_margin", "Phase margin, differential loop", "gain 2"),
    ("dm_phase_margin_g4", "Phase margin, differential loop", "gain 4"),
    ("cm_phase_margin", "Phase margin, common-mode loop", ""),
    ("cm_phase_margin_well", "Phase margin, common-mode loop", "with the kit's well diode on nd"),
    ("cm_loop_gain_low", "Common-mode loop gain", "10 Hz, gain 2, sensor common mode 0.50 V"),
    ("cm_loop_gain_high", "Common-mode loop gain", "10 Hz, gain 2, sensor common mode 0.75 V"),
    ("dm_step_ringing", "Step swing-back, differential", "gain 2, 50 mV at the sensor"),
    ("cm_step_overshoot", "Step overshoot, common mode", "20 mV on vcm"),
    ("cm_step_settling", "Settling to 1 %, common mode", "20 mV on vcm"),
    ("startup", "Start-up time", "to 5 mV, after a 10 us ramp"),
    ("overload_recovery", "Overload recovery", "to 1 % of full scale, twice full scale released"),
    ("gain_change_settling", "Gain change, settled before ready", "to 0.1 % of full scale, margin"),
    ("gain_change_overshoot", "Gain change, overshoot", "sensor at full scale, % of 0.8 V"),
    ("gain_change_gain_error_g4", "Gain error after a change to 4", "sensor at 50 mV"),
    ("gain_change_gain_error_g8", "Gain error after a change to 8", "sensor at 50 mV"),
    ("gain_change_gain_error_g2", "Gain error after a change to 2", "sensor at 50 mV"),
    ("function", "Whole circuit, worst sample error", "ADC running, gain changes, % of 0.8 V"),
    ("junction_current", "Mirror junction current", "70 C, over the mirror current"),
    ("model_bandwidth", "Model against transistors", "gain-8 bandwidth"),
]

MODEL_ROWS = {"dynamic_range", "model_bandwidth"}

# a full-scale sine of 0.8 Vpp differential at the output, referred to the input at gain 8
FULL_SCALE_INPUT_RMS = 0.8 / (2 * np.sqrt(2)) / 8


class TableError(Exception):
    pass


def number(text):
    return f"{float(text):.4g}"


def spread(entries):
    """Least and greatest of (where, value) entries, and the typical corner's value if there is one."""
    if not entries:
        raise TableError("no values")
    values = [value for _, value in entries]
    typical = [value for where, value in entries
               if where == "tt" or (where.startswith("tt ") and "sample" not in where)]
    return min(values), (typical[0] if typical else None), max(values)


def read_values(path):
    try:
        with open(path, newline="") as file:
            rows = list(csv.DictReader(file))
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    if not rows or not {"row", "where", "value", "unit"} <= set(rows[0]):
        raise TableError(f"{path}: not a values table of signoff")
    values = {}
    units = {}
    for line, row in enumerate(rows, start=2):
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise TableError(f"{path}: line {line} has no number") from None
        if not np.isfinite(value):
            raise TableError(f"{path}: line {line} holds {row['value']}")
        values.setdefault(row["row"], []).append((row["where"], value))
        units[row["row"]] = row["unit"]
    return values, units


def dynamic_range(noise_entries):
    """(where, dB) of a full-scale sine against each (where, input-referred uVrms) noise entry."""
    entries = []
    for where, noise in noise_entries:
        if not noise > 0:
            raise TableError(f"noise {noise:g} uV at {where} must be positive")
        entries.append((where, 20 * np.log10(FULL_SCALE_INPUT_RMS / (noise * 1e-6))))
    return entries


def characteristics(values, units):
    if "sampled_noise" in values:
        values = dict(values, sampled_dynamic_range=dynamic_range(values["sampled_noise"]))
        units = dict(units, sampled_dynamic_range="dB")
    missing = [name for name, _, _ in CHARACTERISTICS if name not in values]
    if missing:
        raise TableError(f"no values for {', '.join(missing)}")
    lines = []
    for name, parameter, conditions in CHARACTERISTICS:
        least, typical, greatest = spread(values[name])
        if len(values[name]) == 1:
            least, typical, greatest = None, values[name][0][1], None
        source = "model" if name in MODEL_ROWS else "extracted"
        cells = [parameter, conditions or "..",
                 "" if least is None else number(least),
                 "" if typical is None else number(typical),
                 "" if greatest is None else number(greatest),
                 units[name] or "..", source]
        lines.append(cells)
    return lines


def rst_table(header, lines):
    widths = [max(len(cell) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    def row(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, row(header), rule, *map(row, lines), rule]) + "\n"


def write_table(values_path, output):
    values, units = read_values(values_path)
    header = ["parameter", "conditions", "min", "typ", "max", "unit", "source"]
    text = (".. generated by datasheet/generate.py from signoff's values table "
            f"({values_path.name} of the sign-off run); not hand-written\n\n")
    text += rst_table(header, characteristics(values, units))
    output.write_text(text)


def run_file(runs, bench, corner, name):
    return runs / bench / "spec" / bench / corner / name


def figure(title, xlabel, ylabel):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axis = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axis.set_title(title, fontsize=10)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, which="both", linewidth=0.3)
    return fig, axis


def save(fig, path, source):
    fig.tight_layout()
    fig.savefig(path, metadata={"Description": f"generated by datasheet/generate.py from {source}"})


def response_figure(runs, output):
    fig, axis = figure("Closed-loop response", "frequency (Hz)", "gain (dB)")
    for corner in CORNERS:
        for gain in (2, 4, 8):
            frequency, response = read(run_file(runs, "ac", corner, f"ac_g{gain}.txt"),
                                       ["frequency", f"response{gain}"])
            label = corner if gain == 8 else None
            axis.semilogx(frequency, 20 * np.log10(response), color=SHADES[corner], label=label,
                          linewidth=1)
    axis.set_ylim(-10, 25)
    axis.legend(fontsize=8)
    save(fig, output, "the ac bench at tt, ss_cold and ff_hot")


def noise_figure(runs, output):
    fig, axis = figure("Input-referred noise, gain 8", "frequency (Hz)", "density (nV/rtHz)")
    for corner in CORNERS:
        frequency, density = read(run_file(runs, "noise", corner, "noise.txt"),
                                  ["frequency", "inoise_spectrum"])
        # above the closed-loop bandwidth the input-referred density only mirrors the falling gain
        inside = frequency <= 200e3
        axis.loglog(frequency[inside], density[inside] * 1e9, color=SHADES[corner], label=corner,
                    linewidth=1)
    axis.yaxis.set_major_formatter("{x:g}")
    axis.yaxis.set_minor_formatter("{x:g}")
    axis.legend(fontsize=8)
    save(fig, output, "the noise bench at tt, ss_cold and ff_hot")


def step_figure(runs, output):
    fig, axis = figure("Step response, gain 2, 50 mV at the sensor", "time (us)", "output (mV)")
    for corner in CORNERS:
        time, output_voltage = read(run_file(runs, "step", corner, "step_dm.txt"), ["time", "dm"])
        axis.plot(time * 1e6, output_voltage * 1e3, color=SHADES[corner], label=corner,
                  linewidth=1)
    axis.set_xlim(0.3, 1.5)
    axis.legend(fontsize=8)
    save(fig, output, "the step bench at tt, ss_cold and ff_hot")


def read_sweep(path):
    """Rows of the model's THD sweep as (gain, frequency, amplitude, thd) numbers."""
    try:
        with open(path, newline="") as file:
            lines = [line for line in file if not line.startswith("#")]
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    rows = list(csv.DictReader(lines))
    if not rows or not {"gain", "frequency_hz", "amplitude_vpp", "thd_db"} <= set(rows[0]):
        raise TableError(f"{path}: not a THD sweep of the model")
    points = []
    for line, row in enumerate(rows, start=2):
        try:
            entry = tuple(float(row[key]) for key in ("gain", "frequency_hz", "amplitude_vpp", "thd_db"))
        except (TypeError, ValueError):
            raise TableError(f"{path}: line {line} has no number") from None
        if not all(np.isfinite(entry)):
            raise TableError(f"{path}: line {line} holds nan or inf")
        points.append(entry)
    return points


SWEEP_CORNERS = ["tt", "ss_cold"]
CURVES = [(2, 20e3, "-", "o"), (8, 20e3, "-", "s"), (8, 100e3, "--", "^")]


def thd_curves(points, corner):
    """(gain, frequency, amplitudes, values) of each of the datasheet's THD curves at one corner."""
    curves = []
    for gain, frequency, _, _ in CURVES:
        curve = sorted((amplitude, thd) for g, f, amplitude, thd in points if g == gain and f == frequency)
        if len(curve) < 2:
            raise TableError(f"the sweep at {corner} has fewer than 2 points at gain {gain} "
                             f"and {frequency:g} Hz")
        amplitudes, values = zip(*curve)
        curves.append((gain, frequency, amplitudes, values))
    return curves


def thd_figure(runs, output):
    fig, axis = figure("THD on the model", "differential output (Vpp)", "THD (dB)")
    for corner in SWEEP_CORNERS:
        points = read_sweep(run_file(runs, "model_sweeps", corner, "thd_sweep.csv"))
        curves = zip(thd_curves(points, corner), CURVES)
        for (gain, frequency, amplitudes, values), (_, _, style, marker) in curves:
            axis.plot(amplitudes, values, style, marker=marker, color=SHADES[corner], markersize=3,
                      linewidth=1, label=f"{corner}, gain {gain}, {frequency / 1e3:g} kHz")
    axis.legend(fontsize=6)
    save(fig, output, "the model_sweeps bench at tt and ss_cold")


def main(argv):
    parser = argparse.ArgumentParser(prog="datasheet/generate.py")
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("table")
    table.add_argument("values", type=Path)
    table.add_argument("output", type=Path)
    figures = commands.add_parser("figures")
    figures.add_argument("runs", type=Path)
    figures.add_argument("output", type=Path)
    args = parser.parse_args(argv)

    try:
        if args.command == "table":
            write_table(args.values, args.output)
        else:
            response_figure(args.runs, args.output / "datasheet_response.png")
            noise_figure(args.runs, args.output / "datasheet_noise.png")
            step_figure(args.runs, args.output / "datasheet_step.png")
            thd_figure(args.runs, args.output / "datasheet_thd.png")
    except (TableError, MeasureError) as error:
        print(f"datasheet/generate.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
