#!/usr/bin/env python3
"""Datasheet tables and plots from the output folder of `signoff run`."""

import argparse
import csv
import datetime
import hashlib
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import channel_bench  # noqa: E402
import inl_fit  # noqa: E402
import strobe_timing  # noqa: E402

NOT_IN_RUN = "not in this run"
MODEL_BENCHES = ("model_agreement", "model_enob")
# pictures that the design notes show too
SHARED_IMAGES = {"array": "sample_array.png", "routed": "controller_routed.png"}
LOGIC_BENCHES = ("controller_bench", "controller_reset", "controller_flow")
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
CORNER_ORDER = ("tt", "ss_cold", "ff_hot")

# short names of the rows for the tables; a row not listed goes by its own name
PARAMETERS = {
    "bandwidth": "Tracking bandwidth (-3 dB)",
    "inl": "INL after per-cell pedestal and gain fit",
    "strobe_spread": "Sample-interval spread, even/odd skew included",
    "strobe_count": "Strobes lost or doubled",
    "trigger_fires": "Trigger pulses 20 mV over VTH missed",
    "trigger_quiet": "Trigger pulses 20 mV under VTH that fired",
    "trigger_fires_low_supply_hot": "Trigger pulses 20 mV over VTH missed, 1.62 V, 85 C",
    "trigger_quiet_low_supply_hot": "Trigger pulses 20 mV under VTH that fired, 1.62 V, 85 C",
    "noise": "Input-referred noise (.noise plus kT/C estimate)",
    "power": "Supply power while acquiring",
    "model_agreement": "Model record against transistor record",
    "enob": "ENOB, 50 MHz sine at 90% of full scale",
    "record_typical": "Whole-channel record error",
    "record_corners": "Whole-channel record error",
    "controller_bench": "Controller bench failures",
    "controller_reset": "Controller outputs unknown after reset",
    "controller_route": "Route violations",
    "controller_setup": "Worst setup slack",
    "controller_hold": "Worst hold slack",
    "headroom": "Least margin over Vdsat (1.62 V)",
    "adc_settle": "ADC input against VOUT at the sampling edge",
    "run_stop": "Wrong ring stops over the RUN delay sweep",
    "run_strobe_width": "Shortest strobe over the RUN delay sweep",
    "trigger_phase_fires": "Trigger pulses missed over the clock phase",
    "trigger_phase_quiet": "Quiet pulses fired over the clock phase",
    "latency_post0": "Pulse start to newest sample, POST 0, earliest",
    "latency_post1": "Pulse start to newest sample, POST 1, latest",
    "live_input": "Read change with a live full-scale input",
    "startup_ramp": "Clock start after the supply ramp",
    "startup_restart": "Clock start after a restart",
    "startup_ramp_strobes": "Strobe errors after the supply ramp",
    "startup_restart_strobes": "Strobe errors after a restart",
    "trig_mtbf": "MTBF of the TRIG chain",
    "trigger_offset": "Trigger offset at VTH 0.25 V",
    "trigger_time_above": "Least time above the decision level",
    "receiver_skew": "Clock receiver even/odd skew",
    "receiver_slope": "Least slope at the clock chain inputs",
    "receiver_trim_range": "Skew trim range either side of code 32",
    "receiver_trim_step": "Largest skew trim step",
    "receiver_trim_reversals": "Skew trim steps that do not raise the skew",
}

WHERE = re.compile(r"(?P<corner>\w+)(?P<conditions>(?: \w+=[-+.\w]+)*)"
                   r"(?: sample (?P<sample>\d+))?(?:, (?P<note>.+))?")
FIGURE_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*")


class DatasheetError(Exception):
    pass


# configuration and values.csv

class Row:
    def __init__(self, entry):
        self.name = entry["name"]
        self.bench, _, self.figure = entry["figure"].partition(".")
        self.unit = entry.get("unit", "")
        self.low = entry.get("min")
        self.high = entry.get("max")
        self.stretch = entry.get("stretch", False)

    def limit(self):
        if self.low is not None and self.high is not None:
            text = f"{fmt(self.low)} to {fmt(self.high)}"
        elif self.low is not None:
            text = f"at least {fmt(self.low)}"
        else:
            text = f"at most {fmt(self.high)}"
        return text + " (goal)" if self.stretch else text


class Value:
    def __init__(self, record):
        self.row = record["row"]
        self.where = record["where"]
        match = WHERE.fullmatch(self.where)
        if not match:
            raise DatasheetError(f"values.csv: cannot read where '{self.where}' of row {self.row}")
        self.corner = match["corner"]
        self.conditions = tuple(tuple(pair.split("=", 1)) for pair in match["conditions"].split())
        self.sample = int(match["sample"]) if match["sample"] else None
        self.note = match["note"]
        try:
            self.value = float(record["value"])
        except ValueError:
            raise DatasheetError(f"values.csv: row {self.row} at {self.where} has the value '{record['value']}'")
        if not np.isfinite(self.value):
            raise DatasheetError(f"values.csv: row {self.row} at {self.where} is {self.value}")
        self.unit = record["unit"]
        self.netlist = record["netlist"]

    def folder_name(self):
        parts = [self.corner]
        for key, setting in self.conditions:
            parts += [key, setting]
        if self.sample is not None:
            parts += ["sample", str(self.sample)]
        return "_".join(parts)

    def short_where(self):
        return self.corner if self.sample is None else f"{self.corner} sample {self.sample}"


def load_config(path):
    path = Path(path)
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    entries = []
    if "include" in config:
        with open(ROOT / config["include"], "rb") as handle:
            included = tomllib.load(handle)
        entries += included.get("spec", [])
        corners = included.get("corner", [])
    else:
        corners = config.get("corner", [])
    entries += config.get("spec", [])
    cells = config.get("library", {}).get("cells", [])
    return path.stem, [Row(entry) for entry in entries], corners, cells


def read_values(path):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != VALUE_COLUMNS:
                raise DatasheetError(f"{path}: columns {reader.fieldnames}, expected {VALUE_COLUMNS}")
            values = [Value(record) for record in reader]
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}")
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


def fmt(number):
    if number == 0:
        return "0"
    if abs(number) >= 1e4:
        return f"{number:.0f}"
    return f"{number:.4g}"


def corner_key(corner):
    return CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER)


def summary(values):
    """Least and greatest value with where, and the typical one: tt alone, or the mean of its samples."""
    least = min(values, key=lambda item: item.value)
    greatest = max(values, key=lambda item: item.value)
    if len(values) > 1 and least.value == greatest.value:
        same = f"{fmt(least.value)} (all {len(values)})"
        least_text = greatest_text = same
    else:
        least_text = f"{fmt(least.value)} ({least.short_where()})"
        greatest_text = f"{fmt(greatest.value)} ({greatest.short_where()})"
    typical = [item for item in values if item.corner == "tt"]
    if not typical:
        typ = ""
    elif len(typical) == 1:
        typ = fmt(typical[0].value)
    else:
        typ = f"{fmt(float(np.mean([item.value for item in typical])))} (mean of {len(typical)})"
    return least_text, typ, greatest_text


def condition_text(conditions):
    words = []
    for key, setting in conditions:
        words.append(f"{setting} C" if key == "temp" else f"{key} {setting}")
    return ", ".join(words)


def runs_text(bench, values):
    corners = sorted({item.corner for item in values}, key=corner_key)
    samples = sum(1 for item in values if item.sample is not None)
    notes = {item.note for item in values if item.note}
    if samples:
        each = samples // len(corners)
        return f"{bench}, {each} samples at {', '.join(corners)}"
    if notes:
        return f"{bench}, {' / '.join(sorted(notes))} at {', '.join(corners)}"
    return f"{bench} at {', '.join(corners)}"


# netlist marking

def cells_marking(path, channel_cells):
    """schematic, extracted, or schematic with the listed cells extracted, from a run's cells.spice."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise DatasheetError(f"{path} is missing, so its netlist cannot be marked")
    extracted, schematic = set(), set()
    for line in lines[1:]:
        if not line.startswith("* "):
            continue
        name, _, how = line[2:].partition(", ")
        if name not in channel_cells:
            continue
        (extracted if how.startswith("extracted") else schematic).add(name)
    if not extracted and not schematic:
        raise DatasheetError(f"{path} names none of the channel's cells")
    if not schematic:
        return "extracted"
    if not extracted:
        return "schematic"
    return f"schematic, {', '.join(sorted(extracted))} extracted"


def run_folders(spec_dir, bench, value):
    base = Path(spec_dir) / bench
    if value.sample is None and value.note and "sample" in value.note:
        folders = sorted(base.glob(f"{value.folder_name()}_sample_*"))
    else:
        folders = [base / value.folder_name()]
    folders = [folder for folder in folders if folder.is_dir()]
    if not folders:
        raise DatasheetError(f"the run folder of {bench} at {value.where} is missing in {base}")
    return folders


def marking(row, values, spec_dir, channel_cells):
    if row.bench in MODEL_BENCHES:
        return "model"
    if row.bench in LOGIC_BENCHES:
        return "logic"
    found = set()
    for value in values:
        for folder in run_folders(spec_dir, row.bench, value):
            found.add(cells_marking(folder / "cells.spice", channel_cells))
    return " / ".join(sorted(found))


# tables

def rst_escape(text):
    return re.sub(r"([\\`*_|])", r"\\\1", text)


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        for number, cell in enumerate(row):
            lines.append(f"   {'*' if number == 0 else ' '} - {cell}")
    return lines + [""]


def characteristic_rows(rows, values, spec_dir, channel_cells):
    table = []
    for row in rows:
        mine = [item for item in values if item.row == row.name]
        parameter = PARAMETERS.get(row.name, row.name)
        if not mine:
            table.append([parameter, f"``{row.name}``", "", NOT_IN_RUN, NOT_IN_RUN, NOT_IN_RUN,
                          row.unit, row.limit(), NOT_IN_RUN, NOT_IN_RUN])
            continue
        groups = {}
        for item in mine:
            groups.setdefault(item.conditions, []).append(item)
        for conditions, group in groups.items():
            least, typical, greatest = summary(group)
            table.append([parameter, f"``{row.name}``", condition_text(conditions), least, typical,
                          greatest, row.unit, row.limit(),
                          marking(row, group, spec_dir, channel_cells), runs_text(row.bench, group)])
    return table


CHARACTERISTIC_HEADER = ["Parameter", "Row", "Condition", "Min", "Typ (tt)", "Max", "Unit", "Limit",
                         "Netlist", "Runs"]


def run_figures(folder):
    """Every 'name = value' line that a run printed, from its logs."""
    figures = {}
    for log in ("run.log", "command.log", "post.log"):
        path = folder / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.fullmatch(line)
            if match:
                try:
                    figures[match[1]] = float(match[2])
                except ValueError:
                    pass
    return figures


def enob_rows(row, values, spec_dir):
    mine = sorted((item for item in values if item.row == row.name), key=lambda item: corner_key(item.corner))
    if not mine:
        return [[NOT_IN_RUN, NOT_IN_RUN, row.limit(), NOT_IN_RUN, NOT_IN_RUN]]
    table = []
    for item in mine:
        folder = run_folders(spec_dir, row.bench, item)[0]
        figures = run_figures(folder)
        terms = [f"``{name}`` {fmt(number)}" for name, number in figures.items() if name != row.figure]
        if not terms:
            raise DatasheetError(f"{folder} prints no term besides {row.figure}")
        table.append([item.where, fmt(item.value), row.limit(), ", ".join(terms), "model"])
    return table


def logic_rows(rows, values):
    table = []
    for row in rows:
        mine = [item for item in values if item.row == row.name]
        figure = f"``{row.bench}.{row.figure}``"
        if not mine:
            table.append([PARAMETERS.get(row.name, row.name), figure, row.limit(), NOT_IN_RUN, NOT_IN_RUN])
            continue
        for item in mine:
            table.append([PARAMETERS.get(row.name, row.name), figure, row.limit(),
                          f"{fmt(item.value)} {item.unit}".strip(), "logic"])
    return table


def corner_rows(corners):
    table = []
    for corner in corners:
        supplies = ", ".join([f"VDD {corner['vdd']} V"]
                             + [f"{key.upper()} {setting} V" for key, setting in corner.get("params", {}).items()])
        passives = corner.get("res", "typical")
        table.append([corner["name"], corner["process"], supplies, f"{corner['temp']} C", passives])
    return table


# VOUT range and INL per cell, from the inl runs

def inl_corner(folder, printed_mv):
    try:
        data = inl_fit.load(folder / "inl.dat")
        cell, level, value, _ = inl_fit.reads(data)
        worst, gain = inl_fit.fit(cell, level, value)
    except (OSError, inl_fit.FitError, channel_bench.BenchError) as error:
        raise DatasheetError(f"inl data of {folder}: {error}")
    if abs(1e3 * worst.max() - printed_mv) > 1e-4 + 1e-4 * printed_mv:
        raise DatasheetError(f"{folder}/inl.dat gives {1e3 * worst.max():.4f} mV of INL, "
                             f"values.csv {printed_mv} mV")
    lowest, highest = level.min(), level.max()
    at_lowest = value[np.abs(level - lowest) < 1e-3]
    at_highest = value[np.abs(level - highest) < 1e-3]
    return {"worst_mv": 1e3 * worst, "gain": gain, "lowest": lowest, "highest": highest,
            "at_lowest": at_lowest, "at_highest": at_highest}


def vout_rows(results, markings):
    table = []
    for corner, result in results.items():
        table.append([corner,
                      f"{result['at_lowest'].min():.4f} to {result['at_lowest'].max():.4f}",
                      f"{result['at_highest'].min():.4f} to {result['at_highest'].max():.4f}",
                      f"{result['at_lowest'].min():.3f} to {result['at_highest'].max():.3f}",
                      f"{result['gain'].min():.4f} to {result['gain'].max():.4f}",
                      markings[corner]])
    return table


# plots

def new_figure(columns=1, size=(6.4, 3.2)):
    return plt.subplots(1, columns, figsize=size, layout="constrained")


def save(figure, path, title, run_name):
    figure.suptitle(f"{title}\n{run_name}", fontsize=8)
    figure.savefig(path, dpi=100)
    plt.close(figure)


def read_tracking(path):
    """Frequency and the gain of cells 30 and 31 in dB, from the bandwidth deck's wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    if data.shape[0] < 10 or data.shape[1] != 4 or not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path} is not a response of two cells")
    frequency = data[:, 0]
    if np.any(data[:, 2] != frequency) or np.any(np.diff(frequency) <= 0):
        raise DatasheetError(f"{path}: the frequency columns disagree or do not increase")
    return frequency, data[:, 1], data[:, 3]


def minus_3db(frequency, gain):
    below = np.nonzero(gain <= -3)[0]
    if below.size == 0 or below[0] == 0:
        raise DatasheetError("a response never falls through -3 dB")
    k = below[0]
    fraction = (-3 - gain[k - 1]) / (gain[k] - gain[k - 1])
    return float(np.exp(np.log(frequency[k - 1]) + fraction * np.log(frequency[k] / frequency[k - 1])))


def tracking_curves(spec_dir, values):
    """For each bandwidth run, the response of the cell and input level with the lowest -3 dB point."""
    curves = []
    for value in values:
        folder = run_folders(spec_dir, "bandwidth", value)[0]
        files = sorted(folder.glob("tracking_*"))
        if not files:
            raise DatasheetError(f"{folder} has no tracking_* response, which the bandwidth deck writes")
        worst = None
        for path in files:
            frequency, *cells = read_tracking(path)
            for gain in cells:
                try:
                    corner_mhz = minus_3db(frequency, gain) / 1e6
                except DatasheetError as error:
                    raise DatasheetError(f"{path}: {error}")
                if worst is None or corner_mhz < worst[0]:
                    worst = (corner_mhz, frequency, gain, path.name.removeprefix("tracking_"))
        if abs(worst[0] - value.value) > 0.01 * value.value:
            raise DatasheetError(f"{folder}: the written response falls through -3 dB at {worst[0]:.1f} MHz, "
                                 f"values.csv has {value.value} MHz")
        curves.append((value, *worst))
    return curves


def plot_tracking(curves, path, run_name):
    figure, axis = new_figure(size=(6.4, 3.6))
    colours = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
    for value, corner_mhz, frequency, gain, level in curves:
        temperature = dict(value.conditions).get("temp", "")
        style = "--" if temperature.startswith("-") else "-"
        axis.semilogx(frequency, gain, style, color=colours.get(value.corner, "0.3"), linewidth=1,
                      label=f"{value.corner}, {temperature} C, {level} V: {corner_mhz:.0f} MHz")
    axis.axhline(-3, color="0.5", linewidth=0.5)
    axis.set_xlim(1e7, 1e10)
    axis.set_ylim(-12, 1)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("hold node against 10 MHz (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6, loc="lower left")
    save(figure, path, "Tracking response of the slowest cell and input level, bandwidth bench", run_name)


def plot_inl(results, path, run_name):
    figure, axis = new_figure()
    for corner, result in results.items():
        axis.plot(np.arange(len(result["worst_mv"])), result["worst_mv"], "o-", markersize=3, linewidth=0.8,
                  label=corner)
    axis.set_xlabel("cell")
    axis.set_ylabel("largest residual, input-referred (mV)")
    axis.set_ylim(bottom=0)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, path, "INL of each cell after its own pedestal and gain fit, inl bench", run_name)


def interval_errors(path):
    """Errors of every sample interval in ps, over the record of one strobe run."""
    try:
        instants, _, errors = strobe_timing.record_instants(strobe_timing.read_table(path))
    except channel_bench.BenchError as error:
        raise DatasheetError(f"{path}: {error}")
    if errors:
        raise DatasheetError(f"{path}: {errors} strobes lost, doubled or stray")
    return (np.diff(instants.ravel()) - strobe_timing.PERIOD) * 1e12


def strobe_samples(spec_dir, values):
    samples = []
    for value in sorted(values, key=lambda item: item.sample):
        folder = run_folders(spec_dir, "strobe", value)[0]
        errors = interval_errors(folder / "strobe.txt")
        rms = float(np.sqrt(np.mean(errors ** 2)))
        if abs(rms - value.value) > 0.002:
            raise DatasheetError(f"{folder}/strobe.txt gives {rms:.3f} ps rms, values.csv {value.value} ps")
        samples.append((value.sample, errors, rms))
    return samples


def plot_strobe(samples, limit, path, run_name, corner):
    figure, axis = new_figure()
    for sample, errors, rms in samples:
        axis.plot(np.full(errors.size, sample), errors, ".", color="tab:blue", markersize=2, alpha=0.5)
    axis.plot([sample for sample, _, _ in samples], [rms for _, _, rms in samples], "s", color="tab:red",
              markersize=4, label="rms of the sample")
    if limit is not None:
        axis.axhline(limit, color="tab:red", linewidth=0.6, linestyle="--", label=f"limit {fmt(limit)} ps rms")
        axis.set_ylim(top=1.5 * limit)
    axis.set_xlabel(f"mismatch sample at {corner}")
    axis.set_ylabel("interval error (ps)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="upper right", ncols=2)
    save(figure, path, "Sample-interval errors of every interval and lap, strobe bench", run_name)


def trigger_offsets(spec_dir, value):
    """offset_mv of each mismatch sample behind one sigma value of the trigger bench."""
    offsets = []
    for folder in run_folders(spec_dir, "trigger", value):
        figures = run_figures(folder)
        if "offset_mv" not in figures:
            raise DatasheetError(f"{folder} printed no offset_mv")
        sample = int(folder.name.rsplit("_", 1)[1])
        offsets.append((sample, figures["offset_mv"]))
    match = re.search(r"of (\d+) samples", value.note or "")
    if match and len(offsets) != int(match[1]):
        raise DatasheetError(f"trigger at {value.corner}: {len(offsets)} sample folders for {value.note}")
    return sorted(offsets)


def plot_trigger(spread, path, run_name):
    figure, axis = new_figure()
    colours = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
    for value, offsets in spread:
        samples, numbers = zip(*offsets)
        axis.plot(samples, numbers, "o", markersize=3, color=colours.get(value.corner, "0.3"),
                  label=f"{value.corner}, sigma {fmt(value.value)} mV")
    axis.axhline(0, color="0.5", linewidth=0.5)
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("offset at VTH 0.25 V (mV)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, path, "Static offset of the untrimmed trigger, trigger bench", run_name)


def read_agreement(path):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames not in (["read", "transistor_v", "model_v"],
                                         ["read", "address", "transistor_v", "model_v"]):
                raise DatasheetError(f"{path}: columns {reader.fieldnames}, expected read,transistor_v,model_v")
            rows = [(int(record["read"]), float(record["transistor_v"]), float(record["model_v"]))
                    for record in reader]
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}")
    except (ValueError, TypeError) as error:
        raise DatasheetError(f"{path}: {error}")
    if len(rows) < 2:
        raise DatasheetError(f"{path} holds fewer than two reads")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise DatasheetError(f"{path}: non-finite values or reads out of order")
    return data[:, 0], data[:, 1], data[:, 2]


def plot_agreement(path, output, run_name):
    read, transistor, model = read_agreement(path)
    figure, axes = new_figure(2, (8, 3.2))
    axes[0].plot(read, transistor, "o", markersize=3, label="transistors")
    axes[0].plot(read, model, "x", markersize=4, label="model")
    axes[0].set_ylabel("ADC input (V)")
    axes[0].legend(fontsize=7)
    axes[1].plot(read, 1e3 * (model - transistor), "o-", markersize=3, linewidth=0.8)
    axes[1].axhline(0, color="0.5", linewidth=0.5)
    axes[1].set_ylabel("model minus transistors (mV)")
    for axis in axes:
        axis.set_xlabel("read (oldest first)")
        axis.grid(True, linewidth=0.3)
    save(figure, output, "Model against transistors, 100 MHz sine at tt, model_agreement bench", run_name)


def same_drawing(drawn, extracted):
    """True when two GDS files hold the same shapes on the drawn layers and labels at the same places."""
    import klayout.db as db

    # the regions refer to their layouts, which must outlive them
    layouts, contents = [], []
    for path in (drawn, extracted):
        layout = db.Layout()
        layout.read(str(path))
        layouts.append(layout)
        top = layout.top_cell()
        shapes, labels = {}, set()
        for info in layout.layer_infos():
            index = layout.layer(info)
            # signoff's flat copy renames the labels and drops their pin boxes
            for text in db.Texts(top.begin_shapes_rec(index)).each():
                labels.add((info.layer, info.datatype, text.x, text.y))
            if info.datatype not in (5, 16):
                shapes[(info.layer, info.datatype)] = db.Region(top.begin_shapes_rec(index))
        contents.append((shapes, labels))
    (first, first_labels), (second, second_labels) = contents
    if first.keys() != second.keys() or first_labels != second_labels:
        return False
    return all((first[key] ^ second[key]).is_empty() for key in first)


# run name

def describe_run(out, values_path, report):
    """The commit of the git tree that holds the run, when every tracked input the run lists matches it."""
    date = datetime.datetime.fromtimestamp(values_path.stat().st_mtime, datetime.UTC).date().isoformat()

    def git(*words):
        return subprocess.run(["git", "-C", str(out), *words], capture_output=True, check=True).stdout

    try:
        top = Path(git("rev-parse", "--show-toplevel").decode().strip())
        commit = git("rev-parse", "--short", "HEAD").decode().strip()
        for name, digest in report.get("inputs", {}).items():
            if name.startswith("build/"):
                continue
            blob = subprocess.run(["git", "-C", str(top), "show", f"HEAD:{name}"], capture_output=True,
                                  check=True).stdout
            if hashlib.sha256(blob).hexdigest() != digest:
                commit = None
                break
    except (subprocess.CalledProcessError, OSError):
        commit = None
    if commit:
        return f"signoff run of commit {commit}, {date}"
    return f"signoff run in {out}, {date}"


# main

class Datasheet:
    def __init__(self, out, config, doc, run_name, gds):
        self.out = Path(out)
        self.doc = Path(doc)
        self.gds = Path(gds)
        self.name, self.rows, self.corners, self.cells = load_config(config)
        self.spec_dir = self.out / self.name / "spec"
        self.values_path = self.spec_dir / "values.csv"
        self.values = read_values(self.values_path)
        known = {row.name for row in self.rows}
        unknown = sorted({value.row for value in self.values} - known)
        if unknown:
            raise DatasheetError(f"values.csv has rows that {config} does not: {', '.join(unknown)}")
        report_path = self.out / self.name / "report.json"
        try:
            self.report = json.loads(report_path.read_text())
        except (OSError, ValueError) as error:
            raise DatasheetError(f"cannot read {report_path}: {error}")
        self.run_name = run_name or describe_run(self.out, self.values_path, self.report)
        self.missing = []
        self.figures = {}
        self.problems = {}

    def row(self, name):
        return next(row for row in self.rows if row.name == name)

    def values_of(self, name):
        return [value for value in self.values if value.row == name]

    def attempt(self, key, caption, action):
        """Draw one plot, keeping what went wrong for the end instead of stopping."""
        try:
            action()
            self.figures[key] = caption
        except DatasheetError as error:
            self.missing.append(f"{key}: {error}")
            self.figures[key] = None
            self.problems[key] = str(error).replace(f"{self.out}/", "")

    def needed(self, name):
        values = self.values_of(name)
        if not values:
            raise DatasheetError(f"values.csv has no row {name}")
        return values

    def plots(self):
        run = self.run_name
        self.inl_results, self.inl_markings = {}, {}

        def tracking():
            curves = tracking_curves(self.spec_dir, self.needed("bandwidth"))
            plot_tracking(curves, self.doc / "datasheet_tracking.png", run)

        def inl():
            for value in sorted(self.needed("inl"), key=lambda item: corner_key(item.corner)):
                folder = run_folders(self.spec_dir, "inl", value)[0]
                self.inl_results[value.corner] = inl_corner(folder, value.value)
                self.inl_markings[value.corner] = cells_marking(folder / "cells.spice", self.cells)
            plot_inl(self.inl_results, self.doc / "datasheet_inl.png", run)

        def strobe():
            values = self.needed("strobe_spread")
            corners = sorted({value.corner for value in values})
            plot_strobe(strobe_samples(self.spec_dir, values), self.row("strobe_spread").high,
                        self.doc / "datasheet_strobe.png", run, ", ".join(corners))

        def trigger():
            values = sorted(self.needed("trigger_offset"), key=lambda item: corner_key(item.corner))
            spread = [(value, trigger_offsets(self.spec_dir, value)) for value in values]
            plot_trigger(spread, self.doc / "datasheet_trigger.png", run)

        def record():
            folder = self.spec_dir / "record" / "tt"
            waves = [folder / "record_sine.txt", folder / "record_pulse.txt"]
            for wave in waves:
                if not wave.is_file():
                    raise DatasheetError(f"{wave} is missing")
            self.subprocess([ROOT / "scripts" / "plot_record.py", *waves, run, self.doc / "datasheet_record.png"])

        def model():
            path = self.spec_dir / "model_agreement" / "tt" / "agreement.csv"
            if not path.is_file():
                raise DatasheetError(f"{path} is missing (no model_agreement run)")
            plot_agreement(path, self.doc / "datasheet_model.png", run)

        def array():
            extracted = self.out / self.name / "cells" / "sample_array" / "flat.gds"
            for path in (self.gds, extracted):
                if not path.is_file():
                    raise DatasheetError(f"{path} is missing")
            if not same_drawing(self.gds, extracted):
                raise DatasheetError(f"{self.gds} is not the layout that the run extracted ({extracted})")
            self.subprocess([ROOT / "layout" / "plot.py", self.gds, self.doc / "sample_array.png"])

        def routed():
            base = self.spec_dir / "controller_flow"
            folders = sorted(folder for folder in base.glob("*") if folder.is_dir())
            if not folders:
                raise DatasheetError(f"the controller_flow run folder is missing in {base}")
            if len(folders) > 1:
                raise DatasheetError(f"{base} holds {len(folders)} run folders, expected one")
            script = ROOT / "scripts" / "plot_routed.py"
            if not script.is_file():
                raise DatasheetError(f"{script} is missing")
            self.subprocess([script, folders[0], self.doc / "controller_routed.png"])

        self.attempt("tracking", "Tracking response at each corner and at -40 C (dashed) and 85 C, for the cell "
                     "and input level with the lowest -3 dB point of each run, from the bandwidth runs of the "
                     f"{run}.", tracking)
        self.attempt("inl", f"INL of each cell from the inl runs of the {run}.", inl)
        self.attempt("strobe", "Error of every sample interval in every lap (dots) and its rms (squares) in each "
                     f"mismatch sample, from the strobe runs of the {run}.", strobe)
        self.attempt("trigger", "Static offset of each mismatch sample at each corner, from the trigger runs of "
                     f"the {run}.", trigger)
        self.attempt("record", "The 100 MHz sine and the self-triggered pulse as read back through the ADC load, "
                     f"from the record run at tt of the {run}.", record)
        self.attempt("model", "The model's record of the 100 MHz sine against the transistor record, from the "
                     f"model_agreement run of the {run}.", model)
        self.attempt("array", "The cell 0 end of the drawn sample array, rendered by layout/plot.py from "
                     f"build/layout/sample_array.gds, whose shapes and labels equal those extracted in the {run}.",
                     array)
        self.attempt("routed", "The routed controller, drawn by scripts/plot_routed.py from the controller_flow "
                     f"run of the {run}.", routed)

    def subprocess(self, command):
        result = subprocess.run([sys.executable, *map(str, command)], capture_output=True, text=True)
        if result.returncode != 0:
            raise DatasheetError(f"{Path(command[0]).name} failed: {result.stderr.strip()}")

    def results_text(self, command):
        analog = [row for row in self.rows if row.bench not in MODEL_BENCHES + LOGIC_BENCHES]
        binding = [row for row in analog if not row.stretch]
        checks = [row for row in analog if row.stretch]
        model_rows = [row for row in self.rows if row.bench in MODEL_BENCHES]
        logic = [row for row in self.rows if row.bench in LOGIC_BENCHES]
        lines = [f".. Generated by {command} from the {self.run_name}. Do not edit.", ""]

        def part(name, body):
            lines.extend([f".. part: {name}", ""] + body + [f".. end: {name}", ""])

        part("corners", list_table(["Corner", "Process", "Supplies", "Temperature", "Resistors and capacitors"],
                                   corner_rows(self.corners)))
        part("characteristics", list_table(
            CHARACTERISTIC_HEADER, characteristic_rows(binding, self.values, self.spec_dir, self.cells)))
        part("checks", list_table(
            CHARACTERISTIC_HEADER, characteristic_rows(checks, self.values, self.spec_dir, self.cells)))
        if self.inl_results:
            lowest = fmt(min(result["lowest"] for result in self.inl_results.values()))
            highest = fmt(max(result["highest"] for result in self.inl_results.values()))
            part("vout", list_table(
                ["Corner", f"ADC value at {lowest} V in (V)", f"ADC value at {highest} V in (V)",
                 "VOUT range (V)", "Gain", "Netlist"], vout_rows(self.inl_results, self.inl_markings)))
        else:
            part("vout", [f"VOUT's range is {NOT_IN_RUN}: the inl runs could not be read.", ""])
        agreement = [row for row in model_rows if row.bench == "model_agreement"]
        part("model", list_table(CHARACTERISTIC_HEADER,
                                 characteristic_rows(agreement, self.values, self.spec_dir, self.cells)))
        enob_body = []
        for row in model_rows:
            if row.bench == "model_enob":
                enob_body += list_table(["Corner", "ENOB (bits)", "Limit", "Other figures of the run", "Netlist"],
                                        enob_rows(row, self.values, self.spec_dir))
        part("enob", enob_body)
        part("controller", list_table(["Check", "Figure", "Limit", "Value", "Netlist"],
                                      logic_rows(logic, self.values)))
        for key, caption in self.figures.items():
            if caption:
                image = SHARED_IMAGES.get(key, f"datasheet_{key}.png")
                body = [f".. figure:: {image}", "", f"   {caption}", ""]
            else:
                body = [f"This plot is {NOT_IN_RUN}: {rst_escape(self.problems[key])}.", ""]
            part(f"figure {key}", body)
        return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", nargs="?", default="build/signoff", help="output folder of signoff run")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "sumac_strobe.toml"))
    parser.add_argument("--doc", default=str(ROOT / "doc"))
    parser.add_argument("--run", help="name of the run for titles and captions")
    parser.add_argument("--gds", default=str(ROOT / "build" / "layout" / "sample_array.gds"))
    options = parser.parse_args(argv[1:])
    command = "make datasheet (scripts/datasheet.py)"
    try:
        sheet = Datasheet(options.out, options.config, options.doc, options.run, options.gds)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    sheet.plots()
    for key, caption in sheet.figures.items():
        if caption:
            print(f"datasheet: drew {key}")
    try:
        output = Path(options.doc) / "datasheet_results.rst"
        output.write_text(sheet.results_text(command))
        print(f"datasheet: wrote {output} from the {sheet.run_name}")
    except DatasheetError as error:
        sheet.missing.append(f"tables: {error}")
    if sheet.missing:
        for problem in sheet.missing:
            print(f"datasheet: missing {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
