#!/usr/bin/env python3
"""Score the whole-channel record bench: fit each read-back record to its stimulus."""

import argparse
import os
import sys

import numpy as np

from channel_bench import CELLS, BenchError, adc_values, crossings

SAMPLE_PERIOD_NS = 1.0

# Stimulus of the record benches (benches/record_sine.sp and benches/record_pulse.sp)
SINE_FREQ_GHZ = 0.1
SINE_AMPLITUDE_V = 0.135
PULSE_AMPLITUDE_V = 0.25
PULSE_EDGE_NS = 0.5
PULSE_HALF_WIDTH_NS = 2.1

# Reads of a record are oldest first, so read r was sampled r ns after the oldest.
SAMPLE_TIMES_NS = np.arange(CELLS) * SAMPLE_PERIOD_NS


class ScoreError(Exception):
    pass


def pulse_shape(t):
    """Unit trapezoid starting at t = 0 with linear edges."""
    top = PULSE_HALF_WIDTH_NS - PULSE_EDGE_NS
    rise = np.clip(t / PULSE_EDGE_NS, 0.0, 1.0)
    fall = np.clip((top + 2 * PULSE_EDGE_NS - t) / PULSE_EDGE_NS, 0.0, 1.0)
    return np.minimum(rise, fall)


def _linear_fit(basis, values):
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ coefficients
    return coefficients, residual


def score_sine(values):
    """Input-referred rms error in V after a gain, offset and delay (phase) fit."""
    values = _checked(values)
    omega = 2 * np.pi * SINE_FREQ_GHZ
    basis = np.column_stack([np.sin(omega * SAMPLE_TIMES_NS), np.cos(omega * SAMPLE_TIMES_NS),
                             np.ones(CELLS)])
    coefficients, residual = _linear_fit(basis, values)
    gain = np.hypot(coefficients[0], coefficients[1]) / SINE_AMPLITUDE_V
    if gain < 0.05:
        raise ScoreError(f"sine record has no sine in it (gain {gain:.3g})")
    return float(np.sqrt(np.mean(residual ** 2)) / gain), float(gain)


def _pulse_residual(values, delay):
    shape = pulse_shape(SAMPLE_TIMES_NS - delay)
    basis = np.column_stack([shape, np.ones(CELLS)])
    coefficients, residual = _linear_fit(basis, values)
    return float(np.sqrt(np.mean(residual ** 2))), coefficients


def score_pulse(values):
    """Input-referred rms error in V, the fitted gain, and the pulse start (ns from the oldest)."""
    values = _checked(values)
    span = PULSE_HALF_WIDTH_NS + PULSE_EDGE_NS
    coarse = np.arange(-span, CELLS * SAMPLE_PERIOD_NS, 0.01)
    errors = [_pulse_residual(values, delay)[0] for delay in coarse]
    best = coarse[int(np.argmin(errors))]

    fine = np.arange(best - 0.02, best + 0.02, 0.0005)
    errors = [_pulse_residual(values, delay)[0] for delay in fine]
    delay = float(fine[int(np.argmin(errors))])
    rms, coefficients = _pulse_residual(values, delay)

    gain = coefficients[0] / PULSE_AMPLITUDE_V
    if gain < 0.05:
        raise ScoreError(f"pulse record has no positive pulse in it (gain {gain:.3g})")
    return rms / gain, float(gain), delay


def _checked(values):
    values = np.asarray(values, dtype=float)
    if values.shape != (CELLS,):
        raise ScoreError(f"a record needs {CELLS} values, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ScoreError("record holds a value that is not a number")
    return values


def read_wave(path):
    """wrdata columns: time, v(sample), time, v(vadc)."""
    if not os.path.isfile(path):
        raise ScoreError(f"missing waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ScoreError(f"cannot parse {path}: {error}") from error
    if data.shape[1] != 4 or data.shape[0] < 100:
        raise ScoreError(f"{path} should hold 4 columns of a transient, has shape {data.shape}")
    return data[:, 0], data[:, 1], data[:, 3]


def record_reads(paths):
    """The ADC values of the sine record and then the pulse record, one at each fall of SAMPLE."""
    parts = []
    for path in paths:
        time, sample, vadc = read_wave(path)
        parts.append(adc_values(time, vadc, crossings(time, sample, 0.5 * float(np.max(sample)), False)))
    reads = np.concatenate(parts)
    if reads.size != 2 * CELLS:
        raise ScoreError(f"expected {2 * CELLS} ADC samples, found {reads.size}")
    return reads


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", nargs="+", metavar="WAVE_TXT",
                        help="wrdata files of the sine and then the pulse record, or one file of both")
    options = parser.parse_args(argv[1:])
    try:
        reads = record_reads(options.waves)
        sine_error, sine_gain = score_sine(reads[:CELLS])
        pulse_error, pulse_gain, pulse_start = score_pulse(reads[CELLS:])
    except (ScoreError, BenchError) as error:
        print(f"record_score: {error}", file=sys.stderr)
        return 1

    newest = SAMPLE_TIMES_NS[-1]
    print(f"sine_error_mv = {sine_error * 1e3:.4g}")
    print(f"pulse_error_mv = {pulse_error * 1e3:.4g}")
    print(f"error_mv = {max(sine_error, pulse_error) * 1e3:.4g}")
    print(f"sine_gain = {sine_gain:.4g}")
    print(f"pulse_gain = {pulse_gain:.4g}")
    print(f"pulse_latency_ns = {newest - pulse_start:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
