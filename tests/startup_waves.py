"""Synthetic start-up bench output: EN, the supply ramp, CKA, CKB, CLK125, RUN and the 32 strobes."""
import numpy as np

from strobe_waves import VDD, pulse

STEP = 10e-12
END = 360e-9
RAMP = 100e-9
STOP = 190.5e-9          # EN falls and rises in 0.1 ns, so it crosses 0.5 at 190.55 and 290.55 ns
RESTART = 290.5e-9
ARMS = (136.5e-9, 304.5e-9)   # CLK125 rising edges, 0.5 ns + 8 ns x k


def clock(time, pieces, offset):
    """pieces: (start, stop, low, high). Pulses 1 ns wide start at 2 ns x k + offset inside each piece."""
    wave = np.zeros_like(time)
    for start, stop, low, high in pieces:
        first = np.ceil((start - offset) / 2e-9 - 1e-6)
        for edge in np.arange(first * 2e-9 + offset, stop, 2e-9):
            wave += low * ((time >= edge - 1e-9) & (time < edge + 1e-9)) + (high - low) / VDD * pulse(time, edge, edge + 1e-9)
    return wave


def table(path, cka, ckb, instants):
    """cka, ckb: pieces as for clock(); instants: a list per cell of strobe falling edges."""
    time = np.arange(0, END, STEP)
    supply = VDD * np.clip(time / RAMP, 0, 1)
    enable = 1 - np.clip((time - STOP) / 0.1e-9, 0, 1) + np.clip((time - RESTART) / 0.1e-9, 0, 1)
    clk125 = sum(pulse(time, 0.5e-9 + 8e-9 * k, 4.5e-9 + 8e-9 * k) for k in range(int(END / 8e-9) + 1))
    run = sum(pulse(time, arm + 0.3e-9, arm + 32.3e-9) for arm in ARMS)
    columns = [time, enable, supply, clock(time, cka, 0.3e-9), clock(time, ckb, 1.3e-9), clk125, run]
    for times in instants:
        columns.append(sum((pulse(time, t - 1.9e-9, t) for t in times), np.zeros_like(time)))
    names = ["time", "v(en)", "v(vddd)", "v(cka)", "v(ckb)", "v(clk125)", "v(run)"]
    names += [f"v(strobe{k})" for k in range(32)]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.6e")
    return path


def laps():
    """One ideal lap after each arm."""
    instants = [[] for _ in range(32)]
    for arm in ARMS:
        for cell in range(32):
            instants[cell].append(arm + 8e-9 + cell * 1e-9 + 0.2e-9)
    return instants
