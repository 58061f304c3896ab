#!/usr/bin/env python3
"""Arm and stop of the rings with RUN anywhere in the CLK125 period: stop errors and the shortest strobe."""
import os
import sys

import numpy as np

from channel_bench import CELLS, BenchError, crossings, run_folder
from strobe_timing import FIRST_SAMPLE, FRAME, PERIOD, column, frame_edge, read_table, threshold

def analyse(table):
    time = column(table, "time")
    level = threshold(table)
    clock_edges = crossings(time, column(table, "clk125"), level, True)
    run = column(table, "run")
    ups, downs = crossings(time, run, level, True), crossings(time, run, level, False)
    if ups.size == 0 or ups.size != downs.size or np.any(downs < ups) or np.any(ups[1:] < downs[:-1]):
        raise BenchError(f"RUN should rise and fall in turn, saw {ups.size} rises and {downs.size} falls")

    rises, falls = [], []
    for cell in range(CELLS):
        wave = column(table, f"strobe{cell}")
        rises.append(crossings(time, wave, level, True))
        falls.append(crossings(time, wave, level, False))

    # every strobe pulse from two CLK125 periods before the first arm, when the
    # rings have long cleared themselves after power-up
    widths = []
    for up, down in zip(rises, falls):
        for start in up[up > ups[0] - 2 * FRAME]:
            later = down[down > start]
            if later.size:
                widths.append(later[0] - start)
    if not widths:
        raise BenchError("no strobe pulsed")

    # before the first arm the rings must have cleared themselves
    errors = sum(int(np.sum((down > ups[0] - 2 * FRAME) & (down < ups[0]))) for down in falls)
    for trial, (up, down) in enumerate(zip(ups, downs)):
        arm, stop = frame_edge(clock_edges, up), frame_edge(clock_edges, down)
        samples = int(round((stop - arm) / FRAME)) * 8
        first = arm + FIRST_SAMPLE
        last = frame_edge(clock_edges, ups[trial + 1]) if trial + 1 < ups.size else np.inf
        newest, newest_time, lost = -1, -np.inf, False
        for cell in range(CELLS):
            mine = falls[cell][(falls[cell] > arm) & (falls[cell] < last)]
            expected = len(range(cell, samples, CELLS))
            if mine.size != expected or np.any(np.abs(mine - first - np.arange(cell, samples, CELLS) * PERIOD) > PERIOD / 2 + 0.5e-9):
                lost = True
            if mine.size and mine[-1] > newest_time:
                newest, newest_time = cell, mine[-1]
        predicted = (samples - 1) % CELLS
        if lost or newest != predicted:
            errors += 1
            print(f"run_sweep: RUN {1e9 * (up - arm):.2f} ns and {1e9 * (down - stop):.2f} ns after CLK125, "
                  f"newest cell {newest} for {predicted}" + (", a strobe lost or doubled" if lost else ""), file=sys.stderr)
    return {"stop_errors": errors, "shortest_strobe_ns": float(min(widths)) * 1e9,
            "arm_delay_min_ns": float(min(ups - [frame_edge(clock_edges, up) for up in ups])) * 1e9,
            "arm_delay_max_ns": float(max(ups - [frame_edge(clock_edges, up) for up in ups])) * 1e9,
            "stop_delay_min_ns": float(min(downs - [frame_edge(clock_edges, down) for down in downs])) * 1e9,
            "stop_delay_max_ns": float(max(downs - [frame_edge(clock_edges, down) for down in downs])) * 1e9}


def main(argv):
    folder = run_folder(argv, __doc__, "sweep.txt")
    try:
        figures = analyse(read_table(os.path.join(folder, "sweep.txt")))
    except BenchError as error:
        print(f"run_sweep: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
