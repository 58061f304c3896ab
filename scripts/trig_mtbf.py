#!/usr/bin/env python3
"""The trigger's MTBF bench in two ngspice runs. benches/trig_mtbf_strongarm.sp, with the clock
receiver, measures the held node's slope at the level and the CKA StrongARM's regeneration;
benches/trig_mtbf_latch.sp, which needs no running clock and so holds no receiver, takes those
figures, measures the set-reset latch and the TRIG register and computes the chain's MTBF.
Prints the figures of both. Run by signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER and
SIGNOFF_NETLIST."""

import argparse
import math
import re
import sys

import channel_bench

STRONGARM_DECK = "trig_mtbf_strongarm.sp"
LATCH_DECK = "trig_mtbf_latch.sp"

# what the StrongARM deck prints, and which of those the latch deck takes
STRONGARM_FIGURES = ["held_slope_mv_per_ns", "level_rest_v", "strongarm_tau_ps", "strongarm_t0_ps",
                     "strongarm_delay_1mv_ps", "strongarm_delay_10mv_ps", "strongarm_delay_300mv_ps"]
HANDED_ON = {"held_slope_mv_per_ns": "held_slope_mv_per_ns", "level_rest_v": "level_rest",
             "strongarm_tau_ps": "strongarm_tau_ps", "strongarm_t0_ps": "strongarm_t0_ps"}
LATCH_FIGURES = ["latch_set_width_ps", "latch_tau_ps", "latch_t0_ps", "register_balance_ns",
                 "register_tau_ps", "register_t0_ps", "mtbf_log10_years"]

# the line of the latch deck that the StrongARM deck's figures replace
MARKER = "* (the StrongARM deck's figures are written here)"

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def figures(log_text, names):
    """The value of each name, from the last 'name = number' line that prints it; a name that is
    missing or not a finite number is an error."""
    found = {}
    for line in log_text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise channel_bench.BenchError(f"the run printed no {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise channel_bench.BenchError(f"{name} is not a number: {found[name]!r}") from None
        if not math.isfinite(value):
            raise channel_bench.BenchError(f"{name} is not finite: {found[name]!r}")
        values[name] = value
    return values


def latch_template(template, strongarm):
    """The latch deck with the StrongARM deck's figures set in its control block, in full precision."""
    if template.count(MARKER) != 1:
        raise channel_bench.BenchError("the latch deck must hold its marker line once")
    lines = [f"let {vector} = {strongarm[name]!r}" for name, vector in HANDED_ON.items()]
    return template.replace(MARKER, "\n".join(lines))


def main(argv):
    argparse.ArgumentParser(description=__doc__).parse_args(argv[1:])
    try:
        work, header, netlist = channel_bench.environment()
        channel_bench.prepare(work)
        benches = channel_bench.ROOT / "benches"
        (work / STRONGARM_DECK).write_text(
            channel_bench.deck_text((benches / STRONGARM_DECK).read_text(), header, netlist))
        channel_bench.simulate(work, [STRONGARM_DECK])
        strongarm = figures((work / STRONGARM_DECK).with_suffix(".log").read_text(), STRONGARM_FIGURES)
        template = latch_template((benches / LATCH_DECK).read_text(), strongarm)
        (work / LATCH_DECK).write_text(channel_bench.deck_text(template, header, netlist))
        channel_bench.simulate(work, [LATCH_DECK])
        latch = figures((work / LATCH_DECK).with_suffix(".log").read_text(), LATCH_FIGURES)
    except (OSError, channel_bench.BenchError) as error:
        print(f"trig_mtbf: {error}", file=sys.stderr)
        return 1
    for name, value in {**strongarm, **latch}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
