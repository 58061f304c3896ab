#!/usr/bin/env python3
"""The whole-channel record bench: the sine record and the pulse record run as two ngspice
simulations side by side, and the two read-backs are scored together."""

import os
import pathlib
import subprocess
import sys

import record_score

ROOT = pathlib.Path(__file__).resolve().parent.parent
RECORDS = ["sine", "pulse"]

# Simulator set-up of the project's decks; the kit's models need the hsa behaviour.
SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
set numdgt=10
"""


class BenchError(Exception):
    pass


def deck_text(template, header, netlist, root):
    """The bench deck with the corner's header and the netlist of the blocks after its title."""
    lines = template.replace("$ROOT", str(root)).splitlines()
    if not lines or lines[0].startswith(("*", ".")):
        raise BenchError("a deck must begin with its title line")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"


def environment():
    try:
        return (pathlib.Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; run this bench through signoff") from error


def main(argv):
    try:
        work, header, netlist = environment()
        (work / ".spiceinit").write_text(SPICEINIT)
        runs = []
        for record in RECORDS:
            template = (ROOT / "benches" / f"record_{record}.sp").read_text()
            deck = work / f"record_{record}.sp"
            deck.write_text(deck_text(template, header, netlist, ROOT))
            log = open(work / f"record_{record}.log", "w")
            runs.append((record, log, subprocess.Popen(["ngspice", "-b", deck.name], cwd=work,
                                                       stdout=log, stderr=subprocess.STDOUT)))
        failed = []
        for record, log, process in runs:
            if process.wait() != 0:
                failed.append(record)
            log.close()
        if failed:
            raise BenchError(f"ngspice failed in the {' and '.join(failed)} record; see record_*.log")
    except (OSError, BenchError) as error:
        print(f"record_bench: {error}", file=sys.stderr)
        return 1
    waves = [str(work / f"record_{record}.txt") for record in RECORDS]
    return record_score.main(["record_score", *waves])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
