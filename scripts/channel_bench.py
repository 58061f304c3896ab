"""What the channel's measurement scripts share: the cell count, the ngspice runner and the ADC value."""

import argparse
import os
import pathlib
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = 32

# The ADC value is taken at the last time point at least 0.25 ns before SAMPLE falls, where
# the edge has not yet kicked VOUT through the ADC's input switch. No interpolation, because
# the step across the edge can be long.
ADC_GUARD_S = 0.25e-9

# Simulator set-up of the project's decks; the kit's models need the hsa behaviour.
SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
set numdgt=10
"""


# The record decks' 125 MHz bench clock, a digital stimulus that runs long enough for every
# deck's readout
BENCH_CLOCK_PERIOD_NS = 8.0
BENCH_CLOCK_END_NS = 2000.0


class BenchError(Exception):
    pass


def bench_clock_text(period_ns=BENCH_CLOCK_PERIOD_NS, end_ns=BENCH_CLOCK_END_NS):
    """A d_source file of a clock that rises at 0 and every period after, high for half of it."""
    lines = ["* bench clock for the record decks, written by scripts/channel_bench.py"]
    edges = int(round(2 * end_ns / period_ns))
    for edge in range(edges + 1):
        lines.append(f"{edge * period_ns / 2:.1f}e-9 {'1' if edge % 2 == 0 else '0'}s")
    return "\n".join(lines) + "\n"


def run_options(argv, description, wave_file, switches=()):
    """The run folder of a post script, its one argument or signoff's run folder, and its switches (name, help)."""
    parser = argparse.ArgumentParser(prog=os.path.basename(argv[0]), description=description)
    for name, text in switches:
        parser.add_argument(name, action="store_true", help=text)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"), metavar="RUN_FOLDER",
                        help=f"run folder holding {wave_file} (default: $SIGNOFF_DIR)")
    options = parser.parse_args(argv[1:])
    if not options.folder:
        parser.error("give the run folder, or run the script through signoff, which sets SIGNOFF_DIR")
    return options


def run_folder(argv, description, wave_file):
    """The run folder of a post script: its one argument, or signoff's run folder."""
    return run_options(argv, description, wave_file).folder


# waveforms

def crossings(time, wave, level, rising):
    """Times where the wave crosses level upwards (rising) or downwards, by linear interpolation."""
    above = wave > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def adc_points(time, edges):
    """Index of the last time point at least ADC_GUARD_S before each sampling edge."""
    index = np.searchsorted(time, np.asarray(edges) - ADC_GUARD_S, side="right") - 1
    if np.any(index < 0):
        raise BenchError("a sampling edge comes before the waveform starts")
    return index


def adc_values(time, vadc, edges):
    """The ADC value at each sampling edge."""
    return np.asarray(vadc)[adc_points(time, edges)]


# ngspice runs

def inline(text, root, depth=0):
    """The text with every `.include $ROOT/...` replaced by that file, and $ROOT by ./root."""
    if depth > 4:
        raise BenchError("includes nest too deep")
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            path = pathlib.Path(root) / words[1][len("$ROOT/"):]
            try:
                lines.append(inline(path.read_text(), root, depth + 1))
            except OSError as error:
                raise BenchError(f"cannot include {path}: {error}") from error
        else:
            lines.append(line.replace("$ROOT", "./root"))
    return "\n".join(lines)


def deck_text(template, header, netlist, root=ROOT):
    """The bench deck with the corner's header and the blocks' netlist after its title, and the
    project's includes written out, because ngspice knows no $ROOT."""
    lines = template.splitlines()
    if not lines or lines[0].startswith(("*", ".")):
        raise BenchError("a deck must begin with its title line")
    body = inline("\n".join(lines[1:]), root)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", body]) + "\n"


def environment():
    """The run folder, header and netlist that signoff gives a command bench."""
    try:
        return (pathlib.Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; run this bench through signoff") from error


def supply_level():
    value = os.environ.get("SIGNOFF_VDDD") or os.environ.get("SIGNOFF_VDD")
    if not value:
        raise BenchError("SIGNOFF_VDDD is not set")
    return float(value)


def prepare(work):
    """A run folder with the project's .spiceinit, the bench clock and the link ./root to the project."""
    work = pathlib.Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)
    (work / "bench_clock.txt").write_text(bench_clock_text())
    link = work / "root"
    if not link.is_symlink():
        link.symlink_to(ROOT)


def start(work, deck):
    """ngspice on one deck of the run folder, in the background, logged beside the deck."""
    log = open(pathlib.Path(work) / pathlib.Path(deck).with_suffix(".log").name, "w")
    process = subprocess.Popen(["ngspice", "-b", deck], cwd=work, stdout=log,
                               stderr=subprocess.STDOUT)
    return deck, log, process


def finish(runs):
    """Wait for every run; the decks whose ngspice failed."""
    failed = []
    for deck, log, process in runs:
        if process.wait() != 0:
            failed.append(deck)
        log.close()
    return failed


def simulate(work, decks):
    """Run the decks of a prepared run folder side by side, each on one thread."""
    failed = finish([start(work, deck) for deck in decks])
    if failed:
        raise BenchError(f"ngspice failed on {' and '.join(failed)}; see the log beside each deck")
