#!/usr/bin/env python3
"""Start-up benches: when CKA and CKB reach full swing, and the first lap's strobe count, after the supply ramp or after a clock restart."""
import os
import sys

import numpy as np

from channel_bench import CELLS, BenchError, crossings, run_options
from strobe_timing import column, lap_instants, read_table, run_laps

HALF_PERIOD = 1e-9      # CKA and CKB change every 1 ns
SWING = 0.1             # full swing: from below 10 % of the supply to above 90 % and back
SETTLED = 1e-3          # the supply has reached its final value within 0.1 %
ENABLE = 0.5            # clock source enable threshold
MIN_SWINGS = 16         # toggles that must follow the start in each window


def swings(time, wave, supply):
    """Times at which the wave completes a full swing, up through 90 % or down through 10 % of the supply."""
    rises = crossings(time, wave, (1 - SWING) * supply, True)
    falls = crossings(time, wave, SWING * supply, False)
    events = sorted([(t, True) for t in rises] + [(t, False) for t in falls])
    kept = []
    for when, rising in events:
        if not kept or kept[-1][1] != rising:
            kept.append((when, rising))
    # the first crossing only finds the wave's side, it completes no swing
    return np.array([when for when, _ in kept[1:]])


def start_delay(events, start, end, name):
    """Delay from start to the first swing after which every swing follows the last within 0.5 to 1.5 half periods, up to end."""
    times = events[(events >= start) & (events < end)]
    if times.size < MIN_SWINGS or end - times[-1] > 1.5 * HALF_PERIOD:
        raise BenchError(f"{name} is not toggling at full swing at {end * 1e9:.1f} ns")
    gaps = np.diff(times)
    irregular = np.nonzero((gaps < 0.5 * HALF_PERIOD) | (gaps > 1.5 * HALF_PERIOD))[0]
    first = irregular[-1] + 1 if irregular.size else 0
    if times.size - first < MIN_SWINGS:
        raise BenchError(f"{name} toggles regularly only from {times[first] * 1e9:.1f} ns")
    return times[first] - start


def lap_errors(table, time, level, clock_edges, start, end):
    """Strobes lost, doubled or stray from the arm between start and end until end."""
    run = column(table, "run")
    run_up = crossings(time, run, level, True)
    run_down = crossings(time, run, level, False)
    run_up = run_up[(run_up > start) & (run_up < end)]
    run_down = run_down[(run_down > start) & (run_down < end)]
    if run_up.size != 1 or run_down.size != 1 or run_down[0] < run_up[0]:
        raise BenchError(f"expected RUN to rise once and fall once after {start * 1e9:.1f} ns, "
                         f"saw {run_up.size} rises and {run_down.size} falls")
    arm, laps = run_laps(clock_edges, run_up[0], run_down[0])
    if laps != 1:
        raise BenchError(f"RUN was high for {laps} laps, not one")
    return arm, lap_instants(table, time, level, arm, laps, end)[1]


def supply_settling(table, time):
    """The final supply and the time from which it stays within SETTLED of it, or None if it never leaves it."""
    supply_wave = column(table, "vddd")
    supply = float(supply_wave[-1])
    if supply < 1.0:
        raise BenchError(f"the supply ends at {supply:.3f} V")
    outside = np.nonzero(np.abs(supply_wave - supply) > SETTLED * supply)[0]
    if outside.size and outside[-1] + 1 >= time.size:
        raise BenchError("the supply does not settle")
    return supply, time[outside[-1] + 1] if outside.size else None


def start_figures(table, time, supply, start, end, event):
    """Start delay of the later of CKA and CKB, and the first lap's count errors, from start to end."""
    level = supply / 2
    delay = 1e9 * max(start_delay(swings(time, column(table, name), supply), start, end, f"{name.upper()} after the {event}")
                      for name in ("cka", "ckb"))
    clock_edges = crossings(time, column(table, "clk125"), level, True)
    return delay, lap_errors(table, time, level, clock_edges, start, end)[1]


def analyse_ramp(table):
    """From the end of the supply ramp, the clock running throughout."""
    time = column(table, "time")
    supply, ramp_end = supply_settling(table, time)
    if ramp_end is None:
        raise BenchError("the supply does not ramp")
    start, errors = start_figures(table, time, supply, ramp_end, time[-1], "ramp")
    return {"ramp_start_ns": start, "ramp_count_errors": errors}


def analyse_restart(table):
    """From the restart of a clock stopped once, supplies steady; a strobe while the clock is stopped counts as an error."""
    time = column(table, "time")
    supply, ramp_end = supply_settling(table, time)
    if ramp_end is not None:
        raise BenchError("the supply ramps in the restart bench")
    enable = column(table, "en")
    stops = crossings(time, enable, ENABLE, False)
    restarts = crossings(time, enable, ENABLE, True)
    if stops.size != 1 or restarts.size != 1 or not stops[0] < restarts[0]:
        raise BenchError(f"expected the clock to stop once and restart once, "
                         f"saw {stops.size} stops and {restarts.size} restarts")
    stop, restart, end = stops[0], restarts[0], time[-1]
    level = supply / 2
    start = start_figures(table, time, supply, restart, end, "restart")[0]
    clock_edges = crossings(time, column(table, "clk125"), level, True)
    arm, errors = lap_errors(table, time, level, clock_edges, restart, end)
    for cell in range(CELLS):
        falls = crossings(time, column(table, f"strobe{cell}"), level, False)
        errors += int(np.sum((falls > stop) & (falls < arm)))
    return {"restart_start_ns": start, "restart_count_errors": errors}


def main(argv):
    options = run_options(argv, __doc__, "startup.txt or restart.txt",
                          [("--restart", "the clock-restart bench (restart.txt), not the supply ramp (startup.txt)")])
    name, analyse = ("restart", analyse_restart) if options.restart else ("startup", analyse_ramp)
    try:
        figures = analyse(read_table(os.path.join(options.folder, f"{name}.txt")))
    except BenchError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.3f}" if isinstance(value, float) else f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
