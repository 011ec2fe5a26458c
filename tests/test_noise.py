import math

import numpy as np
import pytest

from conftest import BAD_INPUTS, CASES, assert_fails, command, figures, spoil, write_wrdata
from measure import MeasureError
from measure.noise import integrated_rms, main

FREQUENCY = np.logspace(1, 6, 101)
WHITE = 10e-9


def test_white():
    density = np.full_like(FREQUENCY, WHITE)
    assert integrated_rms(FREQUENCY, density, 100, 100e3) == pytest.approx(WHITE * math.sqrt(99900), rel=1e-12)


def test_flicker():
    # 10 nV/sqrt(Hz) at 1 kHz falling as 1/f in power
    density = WHITE * np.sqrt(1e3 / FREQUENCY)
    expected = WHITE**2 * 1e3 * math.log(1000)
    assert integrated_rms(FREQUENCY, density, 100, 100e3) ** 2 == pytest.approx(expected, rel=1e-12)


def test_band_edges_between_points():
    density = WHITE * 1e3 / FREQUENCY
    expected = WHITE**2 * 1e6 * (1 / 150 - 1 / 70e3)
    assert integrated_rms(FREQUENCY, density, 150, 70e3) ** 2 == pytest.approx(expected, rel=1e-12)


def test_white_and_flicker(tmp_path):
    # corner at 1 kHz: power e^2 ((high - low) + 1 kHz ln(high/low)), not a power law between points
    density = WHITE * np.sqrt(1 + 1e3 / FREQUENCY)
    path = write_wrdata(tmp_path / "noise.txt", {"frequency": FREQUENCY, "inoise_spectrum": density,
                                                 "onoise_spectrum": 8 * density})
    expected = WHITE * math.sqrt(99900 + 1e3 * math.log(1000)) * 1e6
    result = main([str(path), "--column", "inoise_spectrum", "--low", "100", "--high", "100e3",
                   "--name", "input_uvrms"])
    assert result[0][0] == "input_uvrms"
    assert result[0][1] == pytest.approx(expected, rel=1e-4)


def test_output_referred_to_input(tmp_path):
    # a white output density over two decades and a half, divided by a gain of 8
    frequency = np.logspace(2, 8, 121)
    path = write_wrdata(tmp_path / "noise.txt", {"frequency": frequency,
                                                 "onoise_spectrum": np.full_like(frequency, 8 * WHITE)})
    result = main([str(path), "--column", "onoise_spectrum", "--low", "100", "--high", "100e6",
                   "--name", "sampled_uvrms", "--gain", "8"])
    assert result == [("sampled_uvrms", pytest.approx(WHITE * math.sqrt(100e6 - 100) * 1e6, rel=1e-9))]


@pytest.mark.parametrize("gain", ["0", "-8", "nan"])
def test_gain_not_positive(tmp_path, gain):
    path = write_wrdata(tmp_path / "noise.txt", {"frequency": FREQUENCY,
                                                 "onoise_spectrum": np.full_like(FREQUENCY, WHITE)})
    with pytest.raises(MeasureError, match="positive"):
        main([str(path), "--column", "onoise_spectrum", "--low", "100", "--high", "100e3",
              "--name", "sampled_uvrms", "--gain", gain])


def test_ngspice_divider():
    # two 10k resistors at 27 C, referred through the divider's gain of 0.5
    expected = math.sqrt(4 * 1.380649e-23 * 300.15 * 5e3) / 0.5 * math.sqrt(99900) * 1e6
    result = figures(command("noise", CASES / "divider_noise.txt", "--column", "inoise_spectrum",
                             "--low", 100, "--high", 100e3, "--name", "input_uvrms"))
    assert result == {"input_uvrms": pytest.approx(expected, rel=1e-5)}


@pytest.mark.parametrize("low, high", [(5, 100e3), (100, 2e6), (100e3, 100), (0, 100e3)])
def test_band_outside_data(low, high):
    with pytest.raises(MeasureError):
        integrated_rms(FREQUENCY, np.full_like(FREQUENCY, WHITE), low, high)


def test_zero_density_in_band():
    density = np.full_like(FREQUENCY, WHITE)
    density[50] = 0
    with pytest.raises(MeasureError, match="positive"):
        integrated_rms(FREQUENCY, density, 100, 100e3)
    assert integrated_rms(FREQUENCY, density, 100, 1e3) == pytest.approx(WHITE * math.sqrt(900))


@pytest.mark.parametrize("kind", BAD_INPUTS)
def test_bad_input(tmp_path, kind):
    path = write_wrdata(tmp_path / "noise.txt", {"frequency": FREQUENCY,
                                                 "inoise_spectrum": np.full_like(FREQUENCY, WHITE)})
    result = command("noise", spoil(path, kind), "--column", "inoise_spectrum", "--low", 100,
                     "--high", 100e3, "--name", "input_uvrms")
    assert_fails(result)


def test_missing_column():
    result = command("noise", CASES / "divider_noise.txt", "--column", "onoise_spectrum", "--low", 100,
                     "--high", 100e3, "--name", "input_uvrms")
    assert_fails(result)
