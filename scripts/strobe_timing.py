#!/usr/bin/env python3
"""Sampling instants of the 32 cells from the strobe bench: interval spread, lost or doubled strobes, per-cell offsets."""
import os
import sys

import numpy as np

from channel_bench import CELLS, BenchError, crossings, run_folder, supply_level

PERIOD = 1e-9          # sample interval
FRAME = 8e-9           # CLK125 period
FIRST_SAMPLE = 8e-9    # cell 0 samples 8 ns after the CLK125 edge that saw RUN rise


def read_table(path):
    """Columns by name from a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}")
    if not names or data.size == 0 or data.shape[1] != len(names):
        raise BenchError(f"{path} has no table or its header does not match its columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path} holds non-finite values or time that does not increase")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def column(table, name):
    for key in (name, f"v({name})"):
        if key in table:
            return table[key]
    raise BenchError(f"the table has no column {name}")


def threshold(table):
    supply = table.get("v(vddd)")
    if supply is not None:
        return float(np.median(supply)) / 2
    return supply_level() / 2


def frame_edge(clock_edges, when):
    """The last CLK125 rising edge at or before the time when."""
    before = clock_edges[clock_edges <= when]
    if before.size == 0:
        raise BenchError("RUN moved before the first CLK125 edge")
    return before[-1]


def run_laps(clock_edges, run_up, run_down):
    """The CLK125 edge that armed the rings and the number of whole laps that RUN was high."""
    arm, frames = run_frames(clock_edges, run_up, run_down)
    if frames % 4:
        raise BenchError(f"RUN was high for {frames} CLK125 periods, not a whole number of laps")
    return arm, frames // 4


def run_frames(clock_edges, run_up, run_down):
    """The CLK125 edge that armed the rings and the number of CLK125 periods that RUN was high."""
    arm = frame_edge(clock_edges, run_up)
    stop = frame_edge(clock_edges, run_down)
    frames = int(round((stop - arm) / FRAME))
    if frames < 4:
        raise BenchError(f"RUN was high for {frames} CLK125 periods, less than a lap")
    return arm, frames


def lap_instants(table, time, level, arm, laps, end=np.inf):
    """Each cell's sampling instant in each lap, and the strobes lost, doubled or stray between arm and end."""
    instants, errors = sample_instants(table, time, level, arm, laps * CELLS, end)
    return instants.reshape(laps, CELLS), errors


def sample_instants(table, time, level, arm, samples, end=np.inf):
    """The sampling instant of every sample of a record, in order, and the strobes lost, doubled
    or stray between arm and end. Sample s is taken by cell s mod 32."""
    start = arm + FIRST_SAMPLE
    instants = np.full(samples, np.nan)
    errors = 0
    for cell in range(CELLS):
        falls = crossings(time, column(table, f"strobe{cell}"), level, False)
        falls = falls[(falls > arm) & (falls < end)]
        lap = np.floor((falls - start - cell * PERIOD) / (CELLS * PERIOD) + 0.5).astype(int)
        sample = lap * CELLS + cell
        errors += int(np.sum((lap < 0) | (sample >= samples)))
        for number in range(cell, samples, CELLS):
            mine = falls[sample == number]
            if mine.size == 1:
                instants[number] = mine[0]
            else:
                errors += 1
    return instants, errors


def record_instants(table):
    """The sampling instants of the strobe bench's one record, its arming edge and its errors.

    RUN must stay high for a lap and at least one more CLK125 period, so that the wrap from
    cell 31 back to cell 0 is timed too.
    """
    time = column(table, "time")
    level = threshold(table)
    clock_edges = crossings(time, column(table, "clk125"), level, True)
    run = column(table, "run")
    run_up = crossings(time, run, level, True)
    run_down = crossings(time, run, level, False)
    if run_up.size != 1 or run_down.size != 1 or run_down[0] < run_up[0]:
        raise BenchError(f"expected RUN to rise once and then fall once, saw {run_up.size} rises and {run_down.size} falls")
    arm, frames = run_frames(clock_edges, run_up[0], run_down[0])
    if frames < 5:
        raise BenchError(f"RUN was high for {frames} CLK125 periods, so the wrap to cell 0 was not timed")
    instants, errors = sample_instants(table, time, level, arm, frames * CELLS // 4)
    return instants, arm, errors


def analyse(table):
    instants, arm, errors = record_instants(table)
    figures = {"count_errors": errors}
    if errors:
        return figures
    samples = np.arange(instants.size)
    ideal = arm + FIRST_SAMPLE + samples * PERIOD
    intervals = np.diff(instants)
    figures["interval_rms_ps"] = float(np.sqrt(np.mean((intervals - PERIOD) ** 2))) * 1e12
    cells = samples % CELLS
    offsets = np.array([(instants - ideal)[cells == cell].mean() for cell in range(CELLS)])
    offsets -= offsets.mean()
    figures["even_odd_skew_ps"] = float(offsets[1::2].mean() - offsets[0::2].mean()) * 1e12
    for cell in range(CELLS):
        figures[f"offset_ps_cell{cell}"] = float(offsets[cell]) * 1e12
    return figures


def main(argv):
    folder = run_folder(argv, __doc__, "strobe.txt")
    try:
        figures = analyse(read_table(os.path.join(folder, "strobe.txt")))
    except BenchError as error:
        print(f"strobe_timing: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    if figures["count_errors"]:
        print("strobe_timing: lost or doubled strobes, so no interval figures", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
