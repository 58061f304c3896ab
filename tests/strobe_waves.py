"""Synthetic strobe bench output: CLK125, RUN and the 32 strobes at the cells as wrdata writes them."""
import numpy as np

VDD = 1.8
STEP = 5e-12
EDGE = 40e-12


def pulse(time, start, stop):
    """A trapezoid from 0 to VDD, crossing VDD/2 at start and at stop."""
    rise = np.clip((time - start) / EDGE + 0.5, 0, 1)
    fall = np.clip((stop - time) / EDGE + 0.5, 0, 1)
    return VDD * np.minimum(rise, fall)


def table(path, runs, instants, end, widths=None):
    """runs: (RUN rise, RUN fall) pairs; instants: a list per cell of sampling instants, or of (instant, width)."""
    time = np.arange(0, end, STEP)
    clock = sum(pulse(time, 0.5e-9 + 8e-9 * k, 4.5e-9 + 8e-9 * k) for k in range(int(end / 8e-9) + 1))
    run = sum(pulse(time, up, down) for up, down in runs)
    columns = [time, clock, run, np.full_like(time, VDD)]
    for cell, times in enumerate(instants):
        width = (widths or {}).get(cell, 1.9e-9)
        pulses = [item if isinstance(item, tuple) else (item, width) for item in times]
        columns.append(sum((pulse(time, t - span, t) for t, span in pulses), np.zeros_like(time)))
    names = ["time", "v(clk125)", "v(run)", "v(vddd)"] + [f"v(strobe{k})" for k in range(32)]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.6e")
    return path


def ideal(arm, samples, offsets=None, latency=0.2e-9):
    """Sampling instants of a record of samples, armed at the CLK125 edge arm."""
    instants = [[] for _ in range(32)]
    for sample in range(samples):
        cell = sample % 32
        instants[cell].append(arm + 8e-9 + sample * 1e-9 + latency + (offsets or {}).get(cell, 0.0))
    return instants
