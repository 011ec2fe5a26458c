import numpy as np
import pytest

from conftest import BAD_INPUTS, assert_fails, command, figures, spoil, write_wrdata
from measure import MeasureError
from measure.samples import main, sample_error

TIME = np.round(np.arange(0, 120.01e-6, 0.05e-6), 12)
OPTIONS = {"start": 20e-6, "period": 10e-6, "phase": 2e-6, "count": 8, "full-scale": 0.8}
ARGUMENTS = ["--sample", "v(sample)", "--expect", "v(expect)", "--start", 20e-6, "--period", 10e-6,
             "--phase", 2e-6, "--count", 8, "--full-scale", 0.8, "--name", "error_pct"]


def expected_output():
    # samples at 22..92 us, each tracking over the 2 us before it
    # 0.2 V, stepping to 0.5 V over 58.0 to 58.1 us (before the 62 us track phase)
    # and to 0.35 V over 80.9 to 81.0 us (inside the 82 us track phase)
    return np.interp(TIME, [0, 58e-6, 58.1e-6, 80.9e-6, 81e-6, 1], [0.2, 0.2, 0.5, 0.5, 0.35, 0.35])


def bump(centre, height):
    return height * ((TIME >= centre - 0.5e-6) & (TIME <= centre + 0.5e-6))


def run_file(path, error, extra=0):
    """Sampled output off the expected one by error(t), with a 0.1 V spike at the 82 us sample."""
    expected = expected_output()
    sampled = expected + error(TIME) + bump(82e-6, 0.1) + extra
    return write_wrdata(path, {"time": TIME, "v(sample)": sampled, "v(expect)": expected})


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
    result = measure(run_file(tmp_path / "run.txt", rising))
    assert result["error_pct"] == pytest.approx(0.92e-3 / 0.8 * 100, rel=1e-6)
    assert result["counted_samples"] == 7
    assert result["worst_time_us"] == pytest.approx(92, abs=1e-6)


def test_worst_at_first_sample(tmp_path):
    result = measure(run_file(tmp_path / "run.txt", falling))
    assert result["error_pct"] == pytest.approx(0.78e-3 / 0.8 * 100, rel=1e-6)
    assert result["worst_time_us"] == pytest.approx(22, abs=1e-6)


def test_step_in_previous_period_judged(tmp_path):
    # the 62 us sample, 5 mV off, follows the 58 us step by 4 us but tracks a steady input
    result = measure(run_file(tmp_path / "run.txt", rising, bump(62e-6, 5e-3)))
    assert result["error_pct"] == pytest.approx(5.62e-3 / 0.8 * 100, rel=1e-6)
    assert result["counted_samples"] == 7
    assert result["worst_time_us"] == pytest.approx(62, abs=1e-6)


@pytest.mark.parametrize("begin, counted", [(59.8e-6, 8), (59.95e-6, 7), (61.9e-6, 7), (62.05e-6, 8)])
def test_step_against_track_phase(tmp_path, begin, counted):
    # one 0.1 us step near the 62 us sample, whose track phase runs from 60 us
    expected = np.interp(TIME, [0, begin, begin + 0.1e-6, 1], [0.2, 0.2, 0.5, 0.5])
    path = write_wrdata(tmp_path / "run.txt", {"time": TIME, "v(sample)": expected + 0.4e-3,
                                               "v(expect)": expected})
    result = measure(path)
    assert result["counted_samples"] == counted
    assert result["error_pct"] == pytest.approx(0.05, rel=1e-6)


@pytest.mark.parametrize("drift, counted", [(0.9e-3, True), (1.1e-3, False)])
def test_steady_limit(drift, counted):
    # expected output drifting by drift over each 2 us track phase
    expected = 0.3 + drift * TIME / 2e-6
    sampled = expected + 0.4e-3
    if counted:
        error, count, _ = sample_error(TIME, sampled, expected, 20e-6, 10e-6, 2e-6, 8, 0.8)
        assert (error, count) == (pytest.approx(0.05, rel=1e-6), 8)
    else:
        with pytest.raises(MeasureError, match="only 0 samples"):
            sample_error(TIME, sampled, expected, 20e-6, 10e-6, 2e-6, 8, 0.8)


def test_needs_four_samples(tmp_path):
    path = run_file(tmp_path / "run.txt", rising)
    assert measure(path, count=4)["counted_samples"] == 4
    with pytest.raises(MeasureError, match="only 3 samples"):
        measure(path, count=3)


def test_track_phase_before_data(tmp_path):
    with pytest.raises(MeasureError, match="track phase start .* outside the data"):
        measure(run_file(tmp_path / "run.txt", rising), start=-1e-6)


def test_command_line(tmp_path):
    result = command("samples", run_file(tmp_path / "run.txt", falling), *ARGUMENTS)
    assert figures(result) == {"error_pct": pytest.approx(0.0975, rel=1e-6), "counted_samples": 7,
                               "worst_time_us": pytest.approx(22, abs=1e-6)}


@pytest.mark.parametrize("kind", BAD_INPUTS)
def test_bad_input(tmp_path, kind):
    path = spoil(run_file(tmp_path / "run.txt", rising), kind)
    assert_fails(command("samples", path, *ARGUMENTS))


@pytest.mark.parametrize("option, value", [("--phase", 0), ("--phase", -2e-6), ("--full-scale", 0)])
def test_bad_option(tmp_path, option, value):
    arguments = list(ARGUMENTS)
    arguments[arguments.index(option) + 1] = value
    assert_fails(command("samples", run_file(tmp_path / "run.txt", rising), *arguments))


def test_missing_expect_column(tmp_path):
    arguments = list(ARGUMENTS)
    arguments[arguments.index("--expect") + 1] = "v(gain_times_input)"
    assert_fails(command("samples", run_file(tmp_path / "run.txt", rising), *arguments))


def ready_file(path, rise):
    """Samples 0.4 mV off, but 50 mV off while ready is low (until rise)."""
    expected = np.full(TIME.size, 0.3)
    ready = (TIME >= rise).astype(float)
    sampled = expected + 0.4e-3 + 50e-3 * (1 - ready)
    return write_wrdata(path, {"time": TIME, "v(sample)": sampled, "v(expect)": expected,
                               "ready": ready})


@pytest.mark.parametrize("rise, counted", [(39.9e-6, 6), (40.1e-6, 5)])
def test_ready_track_phase(tmp_path, rise, counted):
    # the 42 us sample needs ready from the start of its track phase at 40 us
    path = ready_file(tmp_path / "run.txt", rise)
    result = measure(path, ready="ready")
    assert result["counted_samples"] == counted
    assert result["error_pct"] == pytest.approx(0.05, rel=1e-6)


def test_ready_ignored_without_option(tmp_path):
    result = measure(ready_file(tmp_path / "run.txt", 40e-6))
    assert result["error_pct"] == pytest.approx(50.4e-3 / 0.8 * 100, rel=1e-6)
    assert result["worst_time_us"] == pytest.approx(22, abs=1e-6)


@pytest.mark.parametrize("low, counted", [(70.5e-6, 7), (66.5e-6, 8)])
def test_ready_that_falls_again(tmp_path, low, counted):
    # ready low for 1 us: inside the 72 us track phase it takes out that sample, in the hold before it none
    path = tmp_path / "run.txt"
    ready = ((TIME < low) | (TIME > low + 1e-6)).astype(float)
    write_wrdata(path, {"time": TIME, "v(sample)": np.full(TIME.size, 0.3004),
                        "v(expect)": np.full(TIME.size, 0.3), "ready": ready})
    assert measure(path, ready="ready")["counted_samples"] == counted


def test_missing_ready_column(tmp_path):
    path = run_file(tmp_path / "run.txt", rising)
    assert_fails(command("samples", path, *ARGUMENTS, "--ready", "ready"))
