"""Parameters of the real-number model from four block runs at the corner that signoff gives."""

import math
import pathlib
import re
import subprocess

import numpy as np

import channel_bench
import strobe_timing
from channel_bench import CELLS, ROOT

DECKS = ["write", "read", "ac", "noise"]

# Write run: RUN bursts of one lap, the first on a ramp of the source, then one at each DC level.
# The ENOB bench stops after the ramp burst.
WRITE_LEVELS_V = [0.1, 0.4]
RAMP_START_S = 24e-9
RAMP_END_S = 62e-9
RAMP_FROM_V = 0.1
RAMP_TO_V = 0.4
HOLD_SETTLE_S = 3e-9
FULL_TRAN = "tran 40p 143n 12n"
RAMP_TRAN = "tran 40p 63n 12n"

# read run: levels set on the hold nodes, and the slot timing of benches/model/read.sp
READ_LEVELS_V = [0.1, 0.4]
FIRST_READ_EDGE_S = 50.5e-9
READ_SLOT_S = 48e-9

# frequency at which the ac run takes each cell's phase
PHASE_FREQ_HZ = 100e6

# CKP of benches/include/clock_source.sp crosses its midpoint 50 ps into each 2 ns period
CKP_EDGE_S = 0.05e-9
CKP_PERIOD_S = 2e-9

# The model rows record on FORCE, so the trigger's timing never enters them. These are the
# trigger's typical values for the controller's testbench, from the latency and trigger benches.
TRIGGER_DEFAULTS = {
    "trigger_offset_v": 0.0,
    "trigger_above_ns": 0.3,
    "trigger_latch_ns": 0.5,
    "trig_clock_to_q_ns": 0.3,
}


class ParameterError(Exception):
    pass


def hold_node(netlist_text, instance, cell):
    """The hold node of one cell: a label of the extracted top cell, or the schematic's own net."""
    if re.search(rf"\bxcell{cell}_cs\b", netlist_text):
        return f"{instance}.xcell{cell}_cs"
    return f"{instance}.xcell{cell}.cs"


def write_decks(work, header, netlist, decks):
    """The decks in the work folder, with the corner's header and the blocks' netlist."""
    netlist_text = pathlib.Path(netlist).read_text()
    saves = " ".join(f"v({hold_node(netlist_text, 'xarray', cell)})" for cell in range(CELLS))
    levels = []
    for name, level in zip(["low", "high"], READ_LEVELS_V):
        levels += [f".ic v({hold_node(netlist_text, f'xarray_{name}', cell)})={level}"
                   for cell in range(CELLS)]
    holds = " ".join(hold_node(netlist_text, "xarr", cell) for cell in range(CELLS))

    templates = {
        "write": ROOT / "benches/model/write.sp",
        "read": ROOT / "benches/model/read.sp",
        "ac": ROOT / "benches/model/ac.sp",
        "noise": ROOT / "benches/noise.sp",
    }
    for name in decks:
        path = templates[name]
        text = channel_bench.deck_text(path.read_text(), header, netlist)
        if name == "write" and "read" not in decks:
            # the ramp burst alone
            if text.count(FULL_TRAN) != 1:
                raise ParameterError("benches/model/write.sp no longer has its transient line")
            text = text.replace(FULL_TRAN, RAMP_TRAN)
        text = text.replace("@HOLD_SAVES@", saves).replace("@HOLD_LEVELS@", "\n".join(levels))
        text = text.replace("@HOLD_NODES@", holds)
        text = re.sub(r"\b(\w+)\.xcell(\d+)\.cs\b",
                      lambda match: hold_node(netlist_text, match.group(1), int(match.group(2))), text)
        if "@HOLD" in text:
            raise ParameterError(f"{path.name} has a placeholder left")
        (work / f"model_{name}.sp").write_text(text)


def simulate(work, header, netlist, decks):
    """Run the decks side by side, each on one thread."""
    channel_bench.prepare(work)
    write_decks(work, header, netlist, decks)
    channel_bench.simulate(work, [f"model_{name}.sp" for name in decks])


def value_at(time, wave, when):
    if when < time[0] or when > time[-1]:
        raise ParameterError(f"no waveform at {when * 1e9:.3f} ns")
    return float(np.interp(when, time, wave))


def ramp_level(time):
    return RAMP_FROM_V + (RAMP_TO_V - RAMP_FROM_V) * (time - RAMP_START_S) / (RAMP_END_S - RAMP_START_S)


def write_figures(table, netlist_text, bursts):
    """Sampling instants, CLK125 phase and held levels of the first bursts of the write run.

    Burst 0 is on the ramp and burst 1 + k at WRITE_LEVELS_V[k]. Returns the strobes' vdd/2
    crossings (instants), their offsets from the CLK125 edge that saw RUN rise plus the cell
    index (offsets), the held levels and CLK125's delay from CKP.
    """
    time = strobe_timing.column(table, "time")
    level = strobe_timing.threshold(table)
    clock_edges = channel_bench.crossings(time, strobe_timing.column(table, "clk125"), level, True)
    run = strobe_timing.column(table, "run")
    run_up = channel_bench.crossings(time, run, level, True)
    run_down = channel_bench.crossings(time, run, level, False)
    # a run that stops early may end just after the next burst has started
    if run_up.size == bursts + 1 and run_down.size == bursts:
        run_up = run_up[:bursts]
    if run_up.size != bursts or run_down.size != bursts or np.any(run_down < run_up):
        raise ParameterError(f"expected {bursts} RUN bursts, saw {run_up.size} rises and {run_down.size} falls")
    if clock_edges.size < 4:
        raise ParameterError("CLK125 has too few edges")

    vin = strobe_timing.column(table, "vin")
    instants = np.zeros((bursts, CELLS))
    held = np.zeros((bursts, CELLS))
    arms = np.zeros(bursts)
    for burst in range(bursts):
        arm, laps = strobe_timing.run_laps(clock_edges, run_up[burst], run_down[burst])
        if laps != 1:
            raise ParameterError(f"burst {burst} ran {laps} laps, not one")
        arms[burst] = arm
        end = run_up[burst + 1] if burst + 1 < run_up.size else np.inf
        lap, errors = strobe_timing.lap_instants(table, time, level, arm, 1, end)
        if errors:
            raise ParameterError(f"burst {burst} lost or doubled {errors} strobes")
        instants[burst] = lap[0]
        for cell in range(CELLS):
            instant = lap[0, cell]
            if burst == 0:
                if instant - 2e-9 < RAMP_START_S or instant > RAMP_END_S:
                    raise ParameterError(f"cell {cell} tracked outside the ramp")
                expected = ramp_level(instant - 1e-9)
            else:
                expected = WRITE_LEVELS_V[burst - 1]
            source = value_at(time, vin, instant - 1e-9)
            if abs(source - expected) > 5e-3:
                raise ParameterError(f"VIN was {source:.4f} V, not {expected:.4f} V, "
                                     f"while cell {cell} tracked in burst {burst}")
            node = hold_node(netlist_text, "xarray", cell)
            held[burst, cell] = value_at(time, strobe_timing.column(table, node),
                                         instant + HOLD_SETTLE_S)

    offsets = instants - arms[:, None] - np.arange(CELLS)[None, :] * strobe_timing.PERIOD
    delays = (clock_edges - CKP_EDGE_S) % CKP_PERIOD_S
    return {"instants_s": instants, "offsets_s": offsets, "held_v": held,
            "clk125_delay_s": float(np.mean(delays))}


def hold_transfer(write, tau_s):
    """Each cell's held level against the input, and the instant at which the cells hold.

    From the DC bursts when the run has them: pedestal and gain per cell, then the aperture from
    the ramp, since a cell that follows the ramp through one pole of tau holds ramp(t - tau).
    From the ramp alone: one line through every cell's held level against the ramp level that it
    followed, each cell's own pedestal about it, no aperture, and the curvature of the held level
    over the range (the hold's own nonlinearity).
    """
    held = write["held_v"]
    slope = (RAMP_TO_V - RAMP_FROM_V) / (RAMP_END_S - RAMP_START_S)
    followed = ramp_level(write["instants_s"][0] - tau_s)
    if held.shape[0] == 1 + len(WRITE_LEVELS_V):
        levels = np.array(WRITE_LEVELS_V)
        gain = (held[2] - held[1]) / (levels[1] - levels[0])
        pedestal = held[1] - gain * levels[0]
        holding = RAMP_START_S + ((held[0] - pedestal) / gain - RAMP_FROM_V) / slope + tau_s
        aperture = float(np.mean(holding - write["instants_s"][0]))
        curvature = 0.0
    elif held.shape[0] == 1:
        curvature, line_gain, line_offset = np.polyfit(followed, held[0], 2)
        gain = np.full(CELLS, np.polyfit(followed, held[0], 1)[0])
        pedestal = held[0] - gain * followed
        aperture = 0.0
    else:
        raise ParameterError("the write run has neither one burst nor all of them")
    if np.any(gain < 0.8) or np.any(gain > 1.1):
        raise ParameterError("a cell's hold gain is out of range")
    return {"pedestal_v": pedestal, "gain": gain, "aperture_s": aperture,
            "curvature_per_v": float(curvature)}


def run_icarus(work, binary, sources, arguments, log_name):
    """Compile the sources into work/binary once, then run it with the plusargs given."""
    binary = pathlib.Path(work) / binary
    if not binary.exists():
        compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                                      *[str(ROOT / source) for source in sources]],
                                     capture_output=True, text=True)
        if compile_run.returncode != 0:
            raise ParameterError(f"iverilog failed: {compile_run.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True,
                         cwd=work)
    (pathlib.Path(work) / log_name).write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "fatal" in run.stdout.lower():
        raise ParameterError(f"the model run failed; see {log_name}")


def read_figures(path):
    """The ADC value of every cell at each held level."""
    try:
        table = strobe_timing.read_table(path)
        time = strobe_timing.column(table, "time")
        sample = strobe_timing.column(table, "sample")
    except channel_bench.BenchError as error:
        raise ParameterError(str(error)) from error
    falls = channel_bench.crossings(time, sample, channel_bench.supply_level() / 2, False)
    expected = FIRST_READ_EDGE_S + READ_SLOT_S * np.arange(CELLS)
    if falls.size != CELLS or np.max(np.abs(falls - expected)) > 2e-9:
        raise ParameterError(f"expected {CELLS} sampling edges at the slot times, found {falls.size}")
    reads = np.zeros((len(READ_LEVELS_V), CELLS))
    for row, name in enumerate(["low", "high"]):
        try:
            vadc = strobe_timing.column(table, f"vadc_{name}")
        except channel_bench.BenchError as error:
            raise ParameterError(str(error)) from error
        reads[row] = channel_bench.adc_values(time, vadc, falls)
    if np.any(reads < 0.3) or np.any(reads > 1.8):
        raise ParameterError("an ADC value lies outside the follower's range")
    return reads


def printed(log_path, pattern):
    """Figures printed as 'name = value' in a log, by name pattern, in order."""
    values = {}
    for line in pathlib.Path(log_path).read_text().splitlines():
        match = re.match(rf"\s*({pattern})\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise ParameterError(f"unreadable figure in {log_path}: {line}") from error
    return values


def tau_from_phase(phase_rad):
    """The single pole with each cell's phase lag at 100 MHz, in seconds."""
    phase_rad = np.asarray(phase_rad, dtype=float)
    if phase_rad.shape != (CELLS,) or np.any(~((phase_rad < 0) & (phase_rad > -math.pi / 2))):
        raise ParameterError("a cell's phase at 100 MHz is missing or out of range")
    return np.tan(-phase_rad) / (2 * math.pi * PHASE_FREQ_HZ)


def combine(write, hold, reads, tau_s, noise_mv):
    """Per-cell pedestal and gain of the whole chain, the sampling instants, tau and the rest."""
    read_gain = (reads[1] - reads[0]) / (READ_LEVELS_V[1] - READ_LEVELS_V[0])
    read_offset = reads[0] - read_gain * READ_LEVELS_V[0]
    if np.any(read_gain < 0.2) or np.any(read_gain > 1.2):
        raise ParameterError("a cell's read gain is out of range")
    if not 0 < noise_mv < 10:
        raise ParameterError(f"input-referred noise {noise_mv} mV is out of range")

    offsets = write["offsets_s"]
    dt = offsets.mean(axis=0) - offsets.mean()
    return {
        "clk125_delay_ns": write["clk125_delay_s"] * 1e9,
        "first_sample_ns": (float(offsets.mean()) + hold["aperture_s"]) * 1e9,
        "noise_v": noise_mv * 1e-3,
        "vout_idle_v": float(np.mean(read_offset + read_gain * READ_LEVELS_V[0])),
        **TRIGGER_DEFAULTS,
        "pedestal_v": read_offset + read_gain * hold["pedestal_v"],
        "gain": read_gain * hold["gain"],
        "dt_ns": dt * 1e9,
        "tau_ns": np.asarray(tau_s) * 1e9,
        "aperture_ns": hold["aperture_s"] * 1e9,
        "curvature_per_v": hold["curvature_per_v"],
    }


def format_parameters(parameters, corner):
    lines = [f"# SUMAC-STROBE model parameters at {corner}, written by scripts/model_params.py from",
             "# the block runs model_write, model_read, model_ac and model_noise of this folder"]
    for name in ["clk125_delay_ns", "first_sample_ns", "noise_v", "vout_idle_v", *TRIGGER_DEFAULTS]:
        lines.append(f"{name} {parameters[name]:.9g}")
    lines.append("# cell index, pedestal (V), gain, dt (ns), tau (ns)")
    for cell in range(CELLS):
        lines.append(f"cell {cell} {parameters['pedestal_v'][cell]:.9g} {parameters['gain'][cell]:.9g} "
                     f"{parameters['dt_ns'][cell]:.9g} {parameters['tau_ns'][cell]:.9g}")
    return "\n".join(lines) + "\n"


def extract(work, header, netlist, corner, read=True):
    """Run the block decks in work and return the model's parameters; the file is model.params.

    Without the read run, the model's read value is the held level itself (gain about 1, the
    hold pedestal), which serves where pedestal and gain are corrected anyway.
    """
    work = pathlib.Path(work)
    decks = DECKS if read else [name for name in DECKS if name != "read"]
    simulate(work, header, netlist, decks)
    netlist_text = pathlib.Path(netlist).read_text()
    phase = printed(work / "model_ac.log", r"phase_cell\d+")
    if len(phase) != CELLS:
        raise ParameterError(f"model_ac printed {len(phase)} of {CELLS} phases")
    phase_rad = np.array([phase[f"phase_cell{cell}"] for cell in range(CELLS)])
    tau_s = tau_from_phase(phase_rad)
    try:
        write = write_figures(strobe_timing.read_table(work / "model_write.txt"), netlist_text,
                              1 + len(WRITE_LEVELS_V) if read else 1)
    except channel_bench.BenchError as error:
        raise ParameterError(str(error)) from error
    hold = hold_transfer(write, tau_s)
    if read:
        reads = read_figures(work / "model_read.txt")
    else:
        reads = np.array([np.full(CELLS, level) for level in READ_LEVELS_V])
    noise = printed(work / "model_noise.log", "input_referred_mv")
    if "input_referred_mv" not in noise:
        raise ParameterError("model_noise printed no input_referred_mv")
    parameters = combine(write, hold, reads, tau_s, noise["input_referred_mv"])
    (work / "model.params").write_text(format_parameters(parameters, corner))
    return parameters
