import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import record_score as rs  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "record_score.py")
T = rs.SAMPLE_TIMES_NS


def single_pole_pulse(times, start, tau):
    """Trapezoid through a single pole, by fine-grid integration."""
    step = 0.001
    grid = np.arange(start - 5.0, times[-1] + 1.0, step)
    shape = rs.pulse_shape(grid - start)
    filtered = np.empty_like(shape)
    state = 0.0
    alpha = 1.0 - np.exp(-step / tau)
    for index, value in enumerate(shape):
        state += alpha * (value - state)
        filtered[index] = state
    return np.interp(times, grid, filtered)


def sine_record(gain=0.57, offset=0.95, phase=0.3, noise=None):
    values = offset + gain * rs.SINE_AMPLITUDE_V * np.sin(2 * np.pi * rs.SINE_FREQ_GHZ * T + phase)
    if noise is not None:
        values = values + noise
    return values


def pulse_record(start=12.3, gain=0.57, offset=0.9, tau=None):
    shape = rs.pulse_shape(T - start) if tau is None else single_pole_pulse(T, start, tau)
    return offset + gain * rs.PULSE_AMPLITUDE_V * shape


# sine score

def test_clean_sine_scores_zero_and_finds_gain():
    error, gain = rs.score_sine(sine_record(gain=0.5))
    assert error < 1e-9
    assert gain == pytest.approx(0.5, rel=1e-6)


def test_sine_error_is_input_referred():
    # +/-1 mV alternating at the ADC with a chain gain of 0.5 is 2 mV rms at the input
    noise = 1e-3 * np.where(np.arange(32) % 2 == 0, 1.0, -1.0)
    error, gain = rs.score_sine(sine_record(gain=0.5, noise=noise))
    assert gain == pytest.approx(0.5, rel=0.01)
    assert error == pytest.approx(2e-3, rel=0.05)


def test_inverted_sine_is_fitted_by_phase_not_rejected():
    error, gain = rs.score_sine(2 * 0.95 - sine_record())
    assert error < 1e-9 and gain == pytest.approx(0.57, rel=1e-6)


# pulse score

def test_clean_pulse_found_at_its_start():
    # a start where samples land on both edges, so the fit has one answer
    error, gain, start = rs.score_pulse(pulse_record(start=12.7, gain=0.6))
    assert error < 1e-6
    assert gain == pytest.approx(0.6, rel=1e-3)
    assert start == pytest.approx(12.7, abs=0.002)


@pytest.mark.parametrize("phase", np.arange(40) / 40.0)
def test_single_pole_120ps_passes_at_every_phase(phase):
    error, _, _ = rs.score_pulse(pulse_record(start=10.0 + phase, tau=0.12))
    assert error < 5e-3


def test_two_swapped_cells_fail():
    values = pulse_record(start=12.0, tau=0.12)
    # one cell on the plateau and one on the baseline trade places
    values[[13, 20]] = values[[20, 13]]
    error, _, _ = rs.score_pulse(values)
    assert error > 5e-3


def test_negative_pulse_is_rejected():
    with pytest.raises(rs.ScoreError):
        rs.score_pulse(2 * 0.9 - pulse_record())


def test_short_or_garbled_record_is_rejected():
    with pytest.raises(rs.ScoreError):
        rs.score_pulse(pulse_record()[:31])
    values = sine_record()
    values[4] = np.nan
    with pytest.raises(rs.ScoreError):
        rs.score_sine(values)


# whole script

def write_wave(path, reads):
    """A SAMPLE train with one falling edge for each read, VADC holding the read."""
    rows = []
    for index, value in enumerate(reads):
        start = index * 48.0
        for time, level in ((start, 0.0), (start + 8.0, 1.8), (start + 47.99, 1.8), (start + 48.0, 0.0)):
            rows.append((time * 1e-9, level, time * 1e-9, value))
    np.savetxt(path, np.array(rows))


def run_script(path):
    return subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines()}


def test_script_picks_the_worse_record_in_both_orders(tmp_path):
    bad = 3e-3 * np.where(np.arange(32) % 2 == 0, 1.0, -1.0)
    worse_sine = np.concatenate([sine_record(noise=bad), pulse_record()])
    worse_pulse = np.concatenate([sine_record(), pulse_record() + bad])

    write_wave(tmp_path / "a.txt", worse_sine)
    result = run_script(tmp_path / "a.txt")
    first = figures(result.stdout)
    assert result.returncode == 0
    assert first["error_mv"] == pytest.approx(first["sine_error_mv"])
    assert first["sine_error_mv"] > 4 > first["pulse_error_mv"]

    write_wave(tmp_path / "b.txt", worse_pulse)
    result = run_script(tmp_path / "b.txt")
    second = figures(result.stdout)
    assert second["error_mv"] == pytest.approx(second["pulse_error_mv"])
    assert second["pulse_error_mv"] > 4 > second["sine_error_mv"]


def test_script_reports_latency_from_pulse_start_to_newest(tmp_path):
    write_wave(tmp_path / "c.txt", np.concatenate([sine_record(), pulse_record(start=20.7)]))
    result = run_script(tmp_path / "c.txt")
    assert figures(result.stdout)["pulse_latency_ns"] == pytest.approx(10.3, abs=0.01)


def test_script_fails_on_missing_file(tmp_path):
    result = run_script(tmp_path / "none.txt")
    assert result.returncode != 0 and "error_mv" not in result.stdout


def test_script_fails_on_garbled_file(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("0 1 2 x\n")
    assert run_script(path).returncode != 0


def test_script_fails_on_missing_reads(tmp_path):
    write_wave(tmp_path / "d.txt", np.concatenate([sine_record(), pulse_record()])[:60])
    assert run_script(tmp_path / "d.txt").returncode != 0


def test_script_scores_the_sine_and_pulse_files_of_two_runs(tmp_path):
    bad = 3e-3 * np.where(np.arange(32) % 2 == 0, 1.0, -1.0)
    write_wave(tmp_path / "sine.txt", sine_record())
    write_wave(tmp_path / "pulse.txt", pulse_record(start=20.7) + bad)
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "sine.txt"), str(tmp_path / "pulse.txt")],
                            capture_output=True, text=True)
    scores = figures(result.stdout)
    assert result.returncode == 0
    assert scores["error_mv"] == pytest.approx(scores["pulse_error_mv"])
    assert scores["pulse_error_mv"] > 4 > scores["sine_error_mv"]
    assert scores["pulse_latency_ns"] == pytest.approx(10.3, abs=0.01)


def test_script_fails_when_one_of_two_runs_left_no_file(tmp_path):
    write_wave(tmp_path / "sine.txt", sine_record())
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "sine.txt"), str(tmp_path / "pulse.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "error_mv" not in result.stdout
