import numpy as np
import pytest

from conftest import BAD_INPUTS, assert_fails, command, figures, spoil, write_wrdata
from measure import MeasureError
from measure.samples import main, sample_error

TIME = np.round(np.arange(0, 120.01e-6, 0.05e-6), 12)
OPTIONS = {"start": 20e-6, "period": 10e-6, "phase": 2e-6, "count": 8, "settle": 5e-6, "full-scale": 0.8}


def expected_output():
    # 0.2 V, stepping to 0.5 V over 58.0 to 58.1 us
    return np.interp(TIME, [0, 58e-6, 58.1e-6, 1], [0.2, 0.2, 0.5, 0.5])


def run_file(path, error):
    """Sampled output off the expected one by error(t), with a 0.1 V spike at the 62 us sample."""
    spike = 0.1 * ((TIME >= 61.5e-6) & (TIME <= 62.5e-6))
    expected = expected_output()
    return write_wrdata(path, {"time": TIME, "v(sample)": expected + error(TIME) + spike,
                               "v(expect)": expected})


def measure(path, **changes):
    options = dict(OPTIONS, **changes)
    arguments = [str(path), "--sample", "v(sample)", "--expect", "v(expect)", "--name", "error_pct"]
    arguments += [f"--{key}={value}" for key, value in options.items()]
    return dict(main(arguments))


def rising(time):
    return 1e-3 * time / 100e-6


def falling(time):
    return 1e-3 * (1 - time / 100e-6)


def test_worst_at_last_sample(tmp_path):
    # samples at 22..92 us, and the 62 us one falls 4 us after the step
    result = measure(run_file(tmp_path / "run.txt", rising))
    assert result["error_pct"] == pytest.approx(0.92e-3 / 0.8 * 100, rel=1e-6)
    assert result["counted_samples"] == 7
    assert result["worst_time_us"] == pytest.approx(92, abs=1e-6)


def test_worst_at_first_sample(tmp_path):
    result = measure(run_file(tmp_path / "run.txt", falling))
    assert result["error_pct"] == pytest.approx(0.78e-3 / 0.8 * 100, rel=1e-6)
    assert result["worst_time_us"] == pytest.approx(22, abs=1e-6)


def test_window_reaching_the_step(tmp_path):
    # a 3.9 us window of the 62 us sample starts where the step ends, so the spike counts
    result = measure(run_file(tmp_path / "run.txt", rising), settle=3.9e-6)
    assert result["counted_samples"] == 8
    assert result["error_pct"] == pytest.approx(100.62e-3 / 0.8 * 100, rel=1e-6)
    assert result["worst_time_us"] == pytest.approx(62, abs=1e-6)


@pytest.mark.parametrize("drift, counted", [(0.9e-3, True), (1.1e-3, False)])
def test_steady_limit(drift, counted):
    # expected output drifting by drift over each 5 us window
    expected = 0.3 + drift * TIME / 5e-6
    sampled = expected + 0.4e-3
    if counted:
        error, count, _ = sample_error(TIME, sampled, expected, 20e-6, 10e-6, 2e-6, 8, 5e-6, 0.8)
        assert (error, count) == (pytest.approx(0.05, rel=1e-6), 8)
    else:
        with pytest.raises(MeasureError, match="only 0 samples"):
            sample_error(TIME, sampled, expected, 20e-6, 10e-6, 2e-6, 8, 5e-6, 0.8)


def test_needs_four_samples(tmp_path):
    path = run_file(tmp_path / "run.txt", rising)
    assert measure(path, count=4)["counted_samples"] == 4
    with pytest.raises(MeasureError, match="only 3 samples"):
        measure(path, count=3)


def test_window_before_data(tmp_path):
    with pytest.raises(MeasureError, match="outside the data"):
        measure(run_file(tmp_path / "run.txt", rising), start=1e-6, phase=0)


def test_command_line(tmp_path):
    path = run_file(tmp_path / "run.txt", falling)
    result = command("samples", path, "--sample", "v(sample)", "--expect", "v(expect)", "--start", 20e-6,
                     "--period", 10e-6, "--phase", 2e-6, "--count", 8, "--settle", 5e-6,
                     "--full-scale", 0.8, "--name", "error_pct")
    assert figures(result) == {"error_pct": pytest.approx(0.0975, rel=1e-6), "counted_samples": 7,
                               "worst_time_us": pytest.approx(22, abs=1e-6)}


@pytest.mark.parametrize("kind", BAD_INPUTS)
def test_bad_input(tmp_path, kind):
    path = spoil(run_file(tmp_path / "run.txt", rising), kind)
    result = command("samples", path, "--sample", "v(sample)", "--expect", "v(expect)", "--start", 20e-6,
                     "--period", 10e-6, "--phase", 2e-6, "--count", 8, "--settle", 5e-6,
                     "--full-scale", 0.8, "--name", "error_pct")
    assert_fails(result)


def test_missing_expect_column(tmp_path):
    path = run_file(tmp_path / "run.txt", rising)
    result = command("samples", path, "--sample", "v(sample)", "--expect", "v(gain_times_input)",
                     "--start", 20e-6, "--period", 10e-6, "--phase", 2e-6, "--count", 8, "--settle", 5e-6,
                     "--full-scale", 0.8, "--name", "error_pct")
    assert_fails(result)


def ready_file(path, rise):
    """Samples 0.4 mV off, but 50 mV off while ready is low (until rise)."""
    expected = np.full(TIME.size, 0.3)
    ready = (TIME >= rise).astype(float)
    sampled = expected + 0.4e-3 + 50e-3 * (1 - ready)
    return write_wrdata(path, {"time": TIME, "v(sample)": sampled, "v(expect)": expected,
                               "ready": ready})


@pytest.mark.parametrize("rise, counted", [(36.9e-6, 6), (37.1e-6, 5)])
def test_ready_window(tmp_path, rise, counted):
    # samples at 22..92 us with a 5 us window: the 42 us one needs ready from 37 us on
    path = ready_file(tmp_path / "run.txt", rise)
    result = measure(path, ready="ready")
    assert result["counted_samples"] == counted
    assert result["error_pct"] == pytest.approx(0.05, rel=1e-6)


def test_ready_ignored_without_option(tmp_path):
    result = measure(ready_file(tmp_path / "run.txt", 37e-6))
    assert result["error_pct"] == pytest.approx(50.4e-3 / 0.8 * 100, rel=1e-6)
    assert result["worst_time_us"] == pytest.approx(22, abs=1e-6)


def test_ready_that_falls_again(tmp_path):
    # a pulse of ready low at 71 us takes out the 72 us sample and no other (5 us windows)
    path = tmp_path / "run.txt"
    ready = ((TIME < 70.5e-6) | (TIME > 71.5e-6)).astype(float)
    write_wrdata(path, {"time": TIME, "v(sample)": np.full(TIME.size, 0.3004),
                        "v(expect)": np.full(TIME.size, 0.3), "ready": ready})
    assert measure(path, ready="ready")["counted_samples"] == 7


def test_missing_ready_column(tmp_path):
    path = run_file(tmp_path / "run.txt", rising)
    result = command("samples", path, "--sample", "v(sample)", "--expect", "v(expect)", "--ready", "ready",
                     "--start", 20e-6, "--period", 10e-6, "--phase", 2e-6, "--count", 8, "--settle", 5e-6,
                     "--full-scale", 0.8, "--name", "error_pct")
    assert_fails(result)
