#!/usr/bin/env python3
"""The whole-channel record bench: the sine record and the pulse record run as two ngspice
simulations side by side, and the two read-backs are scored together. Run by signoff, which
sets SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST."""

import argparse
import sys

import channel_bench
import record_score

RECORDS = ["sine", "pulse"]


def main(argv):
    argparse.ArgumentParser(description=__doc__).parse_args(argv[1:])
    try:
        work, header, netlist = channel_bench.environment()
        channel_bench.prepare(work)
        for record in RECORDS:
            template = (channel_bench.ROOT / "benches" / f"record_{record}.sp").read_text()
            (work / f"record_{record}.sp").write_text(channel_bench.deck_text(template, header, netlist))
        channel_bench.simulate(work, [f"record_{record}.sp" for record in RECORDS])
    except (OSError, channel_bench.BenchError) as error:
        print(f"record_bench: {error}", file=sys.stderr)
        return 1
    waves = [str(work / f"record_{record}.txt") for record in RECORDS]
    return record_score.main(["record_score", *waves])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
