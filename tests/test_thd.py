import math

import numpy as np
import pytest

from conftest import BAD_INPUTS, assert_fails, command, figures, spoil, write_wrdata
from measure import MeasureError
from measure.thd import distortion, main

PERIOD = 3.90625e-6
START = 40e-6
PHASE = 1.95e-6
COUNT = 64
CYCLES = 5
TONE = CYCLES / (COUNT * PERIOD)


def tone(time, levels):
    """0.4 V sine at 20 kHz with harmonics at the given dB below it."""
    value = 0.4 * np.sin(2 * np.pi * TONE * time + 0.3)
    for harmonic, level in levels.items():
        value += 0.4 * 10 ** (level / 20) * np.sin(2 * np.pi * harmonic * TONE * time + harmonic)
    return value


def transient(path, levels):
    # the samples land on points of the file, so interpolation adds no error of its own
    instants = START + np.arange(COUNT) * PERIOD + PHASE
    time = np.union1d(np.linspace(0, START + COUNT * PERIOD + PHASE, 997), instants)
    return write_wrdata(path, {"time": time, "v(sample)": tone(time, levels)})


def arguments(path, **changes):
    options = {"column": "v(sample)", "start": START, "period": PERIOD, "phase": PHASE,
               "count": COUNT, "cycles": CYCLES}
    options.update(changes)
    return [str(path)] + [f"--{key}={value}" for key, value in options.items()]


def test_known_harmonics(tmp_path):
    result = dict(main(arguments(transient(tmp_path / "thd.txt", {2: -70, 3: -50}))))
    assert result["thd_db"] == pytest.approx(10 * math.log10(1e-7 + 1e-5), abs=1e-4)
    assert result["hd2_db"] == pytest.approx(-70, abs=1e-3)
    assert result["hd3_db"] == pytest.approx(-50, abs=1e-4)
    assert result["hd4_db"] < -150
    assert result["hd5_db"] < -150
    assert result["amplitude_vpp"] == pytest.approx(0.8, rel=1e-9)


def test_folded_harmonics():
    # 29 cycles in 64 samples puts HD2 in bin 6 and HD5 in bin 17
    phase = 2 * np.pi * 29 * np.arange(64) / 64
    samples = (0.2 * np.cos(phase) + 0.2 * 10 ** (-60 / 20) * np.cos(2 * phase + 1)
               + 0.2 * 10 ** (-66 / 20) * np.cos(5 * phase + 2))
    result = dict(distortion(samples, 29))
    assert result["hd2_db"] == pytest.approx(-60, abs=1e-6)
    assert result["hd5_db"] == pytest.approx(-66, abs=1e-6)
    assert result["hd3_db"] < -200
    assert result["thd_db"] == pytest.approx(10 * math.log10(1e-6 + 10 ** -6.6), abs=1e-6)
    assert result["amplitude_vpp"] == pytest.approx(0.4, rel=1e-12)


def test_harmonics_sharing_bins():
    # 3 cycles in 8 samples puts HD3 and HD5 both in bin 1
    with pytest.raises(MeasureError, match="share bins"):
        distortion(np.cos(2 * np.pi * 3 * np.arange(8) / 8), 3)


def test_harmonic_at_nyquist():
    # 3 cycles in 10 samples puts HD5 in bin 5, which holds its tone once
    phase = 2 * np.pi * 3 * np.arange(10) / 10
    samples = np.cos(phase) + 0.01 * np.cos(5 * phase)
    assert dict(distortion(samples, 3))["hd5_db"] == pytest.approx(-40, abs=1e-9)


@pytest.mark.parametrize("cycles", [4, 32, 33, 0])
def test_rejects_cycles(cycles):
    with pytest.raises(MeasureError, match="coprime"):
        distortion(np.ones(64), cycles)


def test_command_line(tmp_path):
    result = figures(command("thd", *arguments(transient(tmp_path / "thd.txt", {3: -50, 2: -70}))))
    assert list(result) == ["thd_db", "hd2_db", "hd3_db", "hd4_db", "hd5_db", "amplitude_vpp"]
    assert result["thd_db"] == pytest.approx(-49.9568, abs=1e-4)
    assert result["hd3_db"] == pytest.approx(-50, abs=1e-4)


def test_tagged_names(tmp_path):
    result = figures(command("thd", *arguments(transient(tmp_path / "thd.txt", {3: -50, 2: -70}), tag="g4")))
    assert list(result) == ["thd_g4_db", "hd2_g4_db", "hd3_g4_db", "hd4_g4_db", "hd5_g4_db", "amplitude_g4_vpp"]
    assert result["hd2_g4_db"] == pytest.approx(-70, abs=1e-3)
    assert result["hd3_g4_db"] == pytest.approx(-50, abs=1e-4)


@pytest.mark.parametrize("kind", BAD_INPUTS)
def test_bad_input(tmp_path, kind):
    path = spoil(transient(tmp_path / "thd.txt", {3: -50}), kind)
    assert_fails(command("thd", *arguments(path)))


@pytest.mark.parametrize("change", [{"column": "v(other)"}, {"start": 100e-6}, {"cycles": 8},
                                    {"count": "sixty"}])
def test_bad_request(tmp_path, change):
    path = transient(tmp_path / "thd.txt", {3: -50})
    assert_fails(command("thd", *arguments(path, **change)))
