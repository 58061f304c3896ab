#!/usr/bin/env python3
"""Model against transistors: the 100 MHz sine record of the whole channel on transistors and
through the model, with the model's parameters from block runs made here at the same corner.
Run by signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and the corner."""

import argparse
import os
import sys

import numpy as np

import channel_bench
import model_params
import strobe_timing
from channel_bench import CELLS, ROOT

MODEL_SOURCES = ["model/sumac_strobe_model.sv", "rtl/acq_controller.sv", "benches/model/record_tb.sv"]
CKP_PERIOD_NS = 2.0
# input grid of benches/model/record_tb.sv, which the model interpolates
INPUT_STEP_NS = 0.001
CKP_EDGE_NS = 0.05


class AgreementError(Exception):
    pass


def transistor_deck(work, header, netlist):
    """benches/record_sine.sp, which also writes CLK125 for the model's divider phase."""
    text = channel_bench.deck_text((ROOT / "benches/record_sine.sp").read_text(), header, netlist)
    saves = ".save v(sample) v(vadc)"
    written = "wrdata record_sine.txt v(sample) v(vadc)"
    if text.count(saves) != 1 or text.count(written) != 1:
        raise AgreementError("benches/record_sine.sp no longer has the lines that this bench extends")
    text = text.replace(saves, saves + " v(clk125)")
    text = text.replace(written, "set wr_singlescale\nset wr_vecnames\n" + written + " v(clk125)")
    (work / "record_sine.sp").write_text(text)


def transistor_reads(path, supply):
    """The 32 ADC values of the transistor record and its first CLK125 rising edge."""
    try:
        table = strobe_timing.read_table(path)
        time, sample, vadc, clock = (strobe_timing.column(table, name)
                                     for name in ["time", "sample", "vadc", "clk125"])
    except channel_bench.BenchError as error:
        raise AgreementError(str(error)) from error
    falls = channel_bench.crossings(time, sample, supply / 2, False)
    if falls.size != CELLS:
        raise AgreementError(f"the transistor record has {falls.size} sampling edges, not {CELLS}")
    edges = channel_bench.crossings(time, clock, supply / 2, True)
    edges = edges[edges > 10e-9]
    if edges.size == 0:
        raise AgreementError("the transistor record has no CLK125 edge")
    return channel_bench.adc_values(time, vadc, falls), float(edges[0]) * 1e9


def divider_phase(first_edge_ns, clk125_delay_ns):
    """Which CKP rising edge of every four starts a CLK125 period in the transistor record."""
    edge = round((first_edge_ns - clk125_delay_ns - CKP_EDGE_NS) / CKP_PERIOD_NS)
    miss = first_edge_ns - (CKP_EDGE_NS + edge * CKP_PERIOD_NS + clk125_delay_ns)
    if abs(miss) > 0.2:
        raise AgreementError(f"CLK125 edge at {first_edge_ns:.3f} ns is {miss:.3f} ns off the model's grid")
    return edge % 4


def run_model(work, parameters_path, phase, reads_path):
    """The model, the controller and the record testbench in Icarus."""
    model_params.run_icarus(work, "record_tb.vvp", MODEL_SOURCES,
                            [f"+model_parameters={parameters_path}", f"+divider_phase={phase}",
                             f"+reads={reads_path}", f"+vin_step_ns={INPUT_STEP_NS}"],
                            "model_record.log")
    return model_reads(reads_path)


def model_reads(path):
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise AgreementError(f"cannot read {path}: {error}") from error
    if data.shape != (CELLS, 3) or not np.array_equal(data[:, 0], np.arange(CELLS)):
        raise AgreementError(f"{path} does not hold {CELLS} reads in order")
    return data[:, 2], data[:, 1].astype(int)


def compare(transistor, model, gain):
    """Input-referred rms and largest difference of two records, in volts."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if transistor.shape != (CELLS,) or model.shape != (CELLS,) or gain.shape != (CELLS,):
        raise AgreementError("each record needs one value a cell")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model)) and np.all(gain > 0)):
        raise AgreementError("a record holds a value that is not a number")
    difference = (model - transistor) / gain
    return float(np.sqrt(np.mean(difference ** 2))), float(np.max(np.abs(difference)))


def main(argv):
    argparse.ArgumentParser(description=__doc__).parse_args(argv[1:])
    try:
        work, header, netlist = channel_bench.environment()
        corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        supply = channel_bench.supply_level()
        channel_bench.prepare(work)
        transistor_deck(work, header, netlist)

        # the transistor record runs beside the block runs
        record = channel_bench.start(work, "record_sine.sp")
        try:
            parameters = model_params.extract(work / "blocks", header, netlist, corner)
        finally:
            failed = channel_bench.finish([record])
        if failed:
            raise AgreementError("ngspice failed in the transistor record; see record_sine.log")

        transistor, first_edge = transistor_reads(work / "record_sine.txt", supply)
        phase = divider_phase(first_edge, parameters["clk125_delay_ns"])
        model, addresses = run_model(work, work / "blocks/model.params", phase, work / "model_reads.txt")
        gain = parameters["gain"][addresses]
        rms, largest = compare(transistor, model, gain)
    except (OSError, model_params.ParameterError, channel_bench.BenchError, AgreementError) as error:
        print(f"model_agreement: {error}", file=sys.stderr)
        return 1

    with open(work / "agreement.csv", "w") as table:
        table.write("read,address,transistor_v,model_v\n")
        for read in range(CELLS):
            table.write(f"{read},{addresses[read]},{transistor[read]:.6f},{model[read]:.6f}\n")
    print(f"divider_phase = {phase}")
    print(f"tau_ps = {float(np.mean(parameters['tau_ns'])) * 1e3:.4g}")
    print(f"aperture_ps = {parameters['aperture_ns'] * 1e3:.4g}")
    print(f"sine_max_mv = {largest * 1e3:.4g}")
    print(f"sine_rms_mv = {rms * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
