#!/usr/bin/env python3
"""Plot the two read-back records of the record bench against their fitted stimulus."""

import argparse
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import record_score as rs  # noqa: E402
from channel_bench import CELLS, BenchError  # noqa: E402


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sine", metavar="SINE_WAVE_TXT")
    parser.add_argument("pulse", metavar="PULSE_WAVE_TXT")
    parser.add_argument("run", metavar="RUN_NAME", help="the run named in the plot's title")
    parser.add_argument("output", metavar="OUTPUT_PNG")
    options = parser.parse_args(argv[1:])
    try:
        reads = rs.record_reads([options.sine, options.pulse])
        sine, pulse = reads[:CELLS], reads[CELLS:]
        sine_error, _ = rs.score_sine(sine)
        pulse_error, _, start = rs.score_pulse(pulse)
    except (rs.ScoreError, BenchError) as error:
        print(f"plot_record: {error}", file=sys.stderr)
        return 1
    fine = np.linspace(0, CELLS - 1, 1000)

    omega = 2 * np.pi * rs.SINE_FREQ_GHZ
    basis = np.column_stack([np.sin(omega * rs.SAMPLE_TIMES_NS), np.cos(omega * rs.SAMPLE_TIMES_NS),
                             np.ones(CELLS)])
    sine_fit, *_ = np.linalg.lstsq(basis, sine, rcond=None)

    shape = rs.pulse_shape(rs.SAMPLE_TIMES_NS - start)
    pulse_fit, *_ = np.linalg.lstsq(np.column_stack([shape, np.ones(CELLS)]), pulse, rcond=None)

    figure, axes = plt.subplots(1, 2, figsize=(8, 3), dpi=80)
    axes[0].plot(fine, sine_fit[0] * np.sin(omega * fine) + sine_fit[1] * np.cos(omega * fine)
                 + sine_fit[2], color="0.6", label="fitted input")
    axes[0].plot(rs.SAMPLE_TIMES_NS, sine, "o", markersize=3, label="read back")
    axes[0].set_title(f"100 MHz sine, {sine_error * 1e3:.2f} mV rms")
    axes[1].plot(fine, pulse_fit[0] * rs.pulse_shape(fine - start) + pulse_fit[1], color="0.6",
                 label="fitted input")
    axes[1].plot(rs.SAMPLE_TIMES_NS, pulse, "o", markersize=3, label="read back")
    axes[1].set_title(f"self-triggered pulse, {pulse_error * 1e3:.2f} mV rms")
    for axis in axes:
        axis.set_xlabel("sample (ns, oldest first)")
        axis.set_ylabel("ADC input (V)")
        axis.grid(True, linewidth=0.3)
    axes[1].legend(fontsize=7)
    figure.suptitle(f"Whole-channel record at tt, transistors, {options.run}", fontsize=9)
    figure.tight_layout()
    try:
        figure.savefig(options.output)
    except (OSError, ValueError) as error:
        print(f"plot_record: cannot write {options.output}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
