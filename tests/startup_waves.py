"""Synthetic start-up and restart bench output: EN, the supply, CKA, CKB, CLK125, RUN and the 32 strobes."""
import numpy as np

from strobe_waves import VDD, pulse

STEP = 10e-12
RAMP = 100e-9
RAMP_END = 192e-9         # end of the start-up bench's table
RESTART_END = 184e-9      # end of the restart bench's table
STOP = 20.5e-9            # EN falls and rises in 0.1 ns, so it crosses 0.5 at 20.55 and 120.55 ns
RESTART = 120.5e-9
ARMS = {False: 144.5e-9, True: 136.5e-9}   # CLK125 rising edges, 0.5 ns + 8 ns x k


def clock(time, pieces, offset):
    """pieces: (start, stop, low, high). Pulses 1 ns wide start at 2 ns x k + offset inside each piece."""
    wave = np.zeros_like(time)
    for start, stop, low, high in pieces:
        first = np.ceil((start - offset) / 2e-9 - 1e-6)
        for edge in np.arange(first * 2e-9 + offset, stop, 2e-9):
            wave += low * ((time >= edge - 1e-9) & (time < edge + 1e-9)) + (high - low) / VDD * pulse(time, edge, edge + 1e-9)
    return wave


def table(path, cka, ckb, instants, restart=False):
    """cka, ckb: pieces as for clock(); instants: a list per cell of strobe falling edges.
    The start-up table ramps the supply with the clock running; the restart table holds the
    supply and stops the clock from STOP to RESTART."""
    time = np.arange(0, RESTART_END if restart else RAMP_END, STEP)
    if restart:
        supply = np.full_like(time, VDD)
        enable = 1 - np.clip((time - STOP) / 0.1e-9, 0, 1) + np.clip((time - RESTART) / 0.1e-9, 0, 1)
    else:
        supply = VDD * np.clip(time / RAMP, 0, 1)
        enable = np.ones_like(time)
    clk125 = sum(pulse(time, 0.5e-9 + 8e-9 * k, 4.5e-9 + 8e-9 * k) for k in range(int(time[-1] / 8e-9) + 1))
    arm = ARMS[restart]
    run = pulse(time, arm + 0.3e-9, arm + 32.3e-9)
    columns = [time, enable, supply, clock(time, cka, 0.3e-9), clock(time, ckb, 1.3e-9), clk125, run]
    for times in instants:
        columns.append(sum((pulse(time, t - 1.9e-9, t) for t in times), np.zeros_like(time)))
    names = ["time", "v(en)", "v(vddd)", "v(cka)", "v(ckb)", "v(clk125)", "v(run)"]
    names += [f"v(strobe{k})" for k in range(32)]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.6e")
    return path


def laps(restart=False):
    """One ideal lap after the arm."""
    return [[ARMS[restart] + 8e-9 + cell * 1e-9 + 0.2e-9] for cell in range(32)]
