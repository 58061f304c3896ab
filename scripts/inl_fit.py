#!/usr/bin/env python3
"""Per-cell line fit of the inl bench: input-referred INL and ADC settling."""

import os
import sys

import numpy as np

from channel_bench import CELLS, BenchError, adc_points, crossings, run_folder

COLUMNS = ["v(src)", "v(vout)", "v(vadc)", "v(sample)",
           "v(raddr0)", "v(raddr1)", "v(raddr2)", "v(raddr3)", "v(raddr4)"]


class FitError(Exception):
    pass


def load(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            if header[1:] != COLUMNS:
                raise FitError(f"{path}: unexpected columns {header}")
            data = np.loadtxt(handle, ndmin=2)
    except ValueError as error:
        raise FitError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != len(COLUMNS) + 1:
        raise FitError(f"{path}: no waveform")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: non-finite values")
    return data


def sampling_points(time, sample):
    """Index of the ADC value before each falling edge of SAMPLE through half its swing."""
    low, high = sample.min(), sample.max()
    if high - low < 0.5:
        raise FitError("SAMPLE never switches")
    middle = (low + high) / 2
    edges = crossings(time, sample, middle, False)
    if len(edges) == 0:
        raise FitError("no sampling edge")
    index = adc_points(time, edges)
    if np.any(sample[index] < low + 0.9 * (high - low)):
        raise FitError("SAMPLE is not high just before a sampling edge")
    return index, middle


def reads(data):
    """One row per read: cell, input level, ADC value, ADC minus VOUT."""
    time = data[:, 0]
    source, vout, vadc, sample = (data[:, k] for k in range(1, 5))
    address_bits = data[:, 5:10]
    index, middle = sampling_points(time, sample)

    cell = np.zeros(len(index), dtype=int)
    for bit in range(5):
        cell += (address_bits[index, bit] > middle).astype(int) << bit
    level = source[index]
    value = vadc[index]
    settle = value - vout[index]
    return cell, level, value, settle


def fit(cell, level, value):
    """Largest residual of each cell's line, referred to the input by its gain."""
    counts = np.bincount(cell, minlength=CELLS)
    if len(counts) != CELLS or np.any(counts != counts[0]) or counts[0] < 3:
        raise FitError(f"reads per cell are {counts.tolist()}, expected one per level for all {CELLS}")
    worst = np.zeros(CELLS)
    gain = np.zeros(CELLS)
    for k in range(CELLS):
        x, y = level[cell == k], value[cell == k]
        if np.ptp(x) < 0.1:
            raise FitError(f"cell {k} saw a span of only {np.ptp(x):.3f} V")
        slope, offset = np.polyfit(x, y, 1)
        if not 0.2 < slope < 1.2:
            raise FitError(f"cell {k} has a gain of {slope:.3f}")
        gain[k] = slope
        worst[k] = np.max(np.abs(y - (slope * x + offset))) / slope
    return worst, gain


def main(argv):
    folder = run_folder(argv, __doc__, "inl.dat")
    try:
        data = load(os.path.join(folder, "inl.dat"))
        cell, level, value, settle = reads(data)
        worst, gain = fit(cell, level, value)
    except (OSError, FitError, BenchError) as error:
        print(f"inl_fit: {error}", file=sys.stderr)
        return 1
    for k in range(CELLS):
        print(f"cell {k}: gain {gain[k]:.4f}, inl {1e3 * worst[k]:.3f} mV")
    print(f"gain_min = {gain.min():.4f}")
    print(f"gain_max = {gain.max():.4f}")
    print(f"inl_max_mv = {1e3 * worst.max():.4f}")
    print(f"adc_settle_mv = {1e3 * np.max(np.abs(settle)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
