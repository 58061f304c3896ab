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


def deck_text(template, header, netlist, root):
    """The bench deck with the corner's header and the blocks' netlist after its title, and the
    project's includes written out, because ngspice knows no $ROOT."""
    lines = template.splitlines()
    if not lines or lines[0].startswith(("*", ".")):
        raise BenchError("a deck must begin with its title line")
    body = inline("\n".join(lines[1:]), root)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", body]) + "\n"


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
        link = work / "root"
        if not link.is_symlink():
            link.symlink_to(ROOT)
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
