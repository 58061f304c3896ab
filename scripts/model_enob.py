#!/usr/bin/env python3
"""ENOB of the model for a 50 MHz sine at 90% of full scale, with per-cell pedestal and gain
corrected and no timing correction, and the ENOB that each impairment alone would leave.
Run by signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and the corner."""

import argparse
import math
import os
import sys

import numpy as np

import channel_bench
import model_params
from channel_bench import CELLS

RECORDS = 64
# the variants without noise are deterministic, so fewer records serve them
VARIANT_RECORDS = 16
# input grid of benches/model/enob_tb.sv while the cells track, which the model interpolates
INPUT_STEP_NS = 0.02
SINE_FREQ_GHZ = 0.05
SINE_AMPLITUDE_V = 0.135
MODEL_SOURCES = ["model/sumac_strobe_model.sv", "rtl/acq_controller.sv", "benches/model/enob_tb.sv"]


class EnobError(Exception):
    pass


def enob(values, nominal_ns, phase, pedestal, gain):
    """ENOB from one sine fit over every record, after per-cell pedestal and gain correction.

    values, nominal_ns and phase hold one entry a read; pedestal and gain one a read too.
    """
    values = np.asarray(values, dtype=float)
    if values.size < 3 * CELLS or not np.all(np.isfinite(values)):
        raise EnobError(f"too few or unreadable reads ({values.size})")
    corrected = (values - pedestal) / gain
    angle = 2 * math.pi * SINE_FREQ_GHZ * np.asarray(nominal_ns) + np.asarray(phase)
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    coefficients, *_ = np.linalg.lstsq(basis, corrected, rcond=None)
    residual = corrected - basis @ coefficients
    amplitude = math.hypot(coefficients[0], coefficients[1])
    if amplitude < 0.5 * SINE_AMPLITUDE_V:
        raise EnobError(f"the records hold no sine (amplitude {amplitude:.4g} V)")
    error = math.sqrt(float(np.mean(residual ** 2)))
    return bits(amplitude, error), error


def bits(amplitude, error):
    """ENOB of a sine of this amplitude with this rms error."""
    if error <= 0:
        return math.inf
    sinad_db = 20 * math.log10(amplitude / math.sqrt(2) / error)
    return (sinad_db - 1.76) / 6.02


def parameter_text(parameters, corner, noise=True, timing=True, bandwidth=True):
    """The parameter file with some impairments left out: no noise, no dt, or a common tau."""
    variant = dict(parameters)
    if not noise:
        variant["noise_v"] = 0.0
    if not timing:
        variant["dt_ns"] = np.zeros(CELLS)
    if not bandwidth:
        variant["tau_ns"] = np.full(CELLS, float(np.mean(parameters["tau_ns"])))
    return model_params.format_parameters(variant, corner)


def run_model(work, name, parameters_text, records=RECORDS):
    """One model run of some records; returns its reads as arrays."""
    parameters_path = work / f"{name}.params"
    parameters_path.write_text(parameters_text)
    reads_path = work / f"{name}_reads.txt"
    model_params.run_icarus(work, "enob_tb.vvp", MODEL_SOURCES,
                            [f"+model_parameters={parameters_path}", f"+records={records}",
                             f"+reads={reads_path}", "+model_seed=1", f"+vin_step_ns={INPUT_STEP_NS}"],
                            f"{name}.log")
    return read_records(reads_path, records)


def read_records(path, records=RECORDS):
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise EnobError(f"cannot read {path}: {error}") from error
    if data.shape != (records * CELLS, 5):
        raise EnobError(f"{path} holds {data.shape[0]} reads, not {records * CELLS}")
    return {"address": data[:, 1].astype(int), "value": data[:, 2], "nominal_ns": data[:, 3],
            "phase": data[:, 4]}


def main(argv):
    argparse.ArgumentParser(description=__doc__).parse_args(argv[1:])
    try:
        work, header, netlist = channel_bench.environment()
        corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        # Pedestal and gain are corrected per cell before the ENOB is taken, so the read run,
        # which only sets them, is left out here.
        parameters = model_params.extract(work / "blocks", header, netlist, corner, read=False)

        results = {}
        variants = {
            "enob": {},
            "timing_only": {"noise": False, "bandwidth": False},
            "noise_only": {"timing": False, "bandwidth": False},
            "bandwidth_only": {"noise": False, "timing": False},
        }
        for name, switches in variants.items():
            records = RECORDS if switches.get("noise", True) else VARIANT_RECORDS
            reads = run_model(work, name, parameter_text(parameters, corner, **switches), records)
            address = reads["address"]
            results[name] = enob(reads["value"], reads["nominal_ns"], reads["phase"],
                                 parameters["pedestal_v"][address], parameters["gain"][address])

        # The model is linear. The curvature of the held level over the ramp is printed beside
        # it as the hold's own nonlinearity (the read path's is the inl row's): a held level of
        # a + b v + c v^2 puts a second harmonic of c A^2 / (2 sqrt 2) rms on a sine of amplitude A.
        curvature = parameters["curvature_per_v"] / float(np.mean(parameters["gain"]))
        harmonic = abs(curvature) * SINE_AMPLITUDE_V ** 2 / (2 * math.sqrt(2))
    except (OSError, model_params.ParameterError, channel_bench.BenchError, EnobError) as error:
        print(f"model_enob: {error}", file=sys.stderr)
        return 1

    enob_bits, error = results["enob"]
    print(f"error_mv = {error * 1e3:.4g}")
    for name in ["timing_only", "noise_only", "bandwidth_only"]:
        print(f"{name}_bits = {results[name][0]:.4g}")
    print(f"timing_rms_ps = {float(np.std(parameters['dt_ns'])) * 1e3:.4g}")
    print(f"noise_mv = {parameters['noise_v'] * 1e3:.4g}")
    print(f"tau_ps = {float(np.mean(parameters['tau_ns'])) * 1e3:.4g}")
    print(f"hold_harmonic_mv = {harmonic * 1e3:.4g}")
    print(f"hold_harmonic_only_bits = {bits(SINE_AMPLITUDE_V, harmonic):.4g}")
    print(f"enob_bits = {enob_bits:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
