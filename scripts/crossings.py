#!/usr/bin/env python3
"""Crossed corners: the blocks' short benches at the crossings of the supply, temperature and passive ranges."""
import argparse
import datetime
import pathlib
import shutil
import subprocess
import sys

# name, process, supply, temperature, resistors and capacitors. The skewed process corners
# take the high passives, which give the array and the receiver's coupling their slowest
# time constants.
CROSSINGS = [
    ("ss_hot", "ss", 1.62, 85, "high"),
    ("ff_low", "ff", 1.62, 85, "low"),
    ("ff_low_rc_high", "ff", 1.62, 85, "high"),
    ("ss_cold_rc_low", "ss", 1.62, -40, "low"),
    ("ss_cold_high", "ss", 1.98, -40, "high"),
    ("sf_cold", "sf", 1.62, -40, "high"),
    ("sf_hot", "sf", 1.62, 85, "high"),
    ("fs_cold", "fs", 1.62, -40, "high"),
    ("fs_hot", "fs", 1.62, 85, "high"),
]

# the shortest bench of each block, nominal: the drawn array (bandwidth), the
# readout (noise, headroom), the trigger (trigger_phase), the strobe generator
# (run_sweep), the clock receiver and the rings from a supply ramp (startup)
# and after a clock stop (restart),
# and the latches and TRIG register (trig_mtbf)
NOMINAL = ["bandwidth", "noise", "headroom", "trigger_phase", "run_sweep", "startup", "restart", "trig_mtbf"]

# benches whose rows take mismatch samples, each with its own sample count
# (options --strobe-samples, --trigger-samples and --receiver-samples): the
# trigger's and the clock receiver's 30 as in CI, the strobe bench's fewer, at
# about 3 CPU minutes a sample
SAMPLED = ["strobe", "trigger", "receiver_skew"]

CONFIG = "signoff/sumac_strobe.toml"
LIMITS = "signoff/sumac_strobe.limits.toml"


class CrossingError(Exception):
    pass


def corner_table(crossings):
    """The crossings as [[corner]] entries of a limits file."""
    lines = ["", "# Crossed corners, for `signoff sim` in a scratch copy only"]
    for name, process, vdd, temp, passives in crossings:
        lines += [
            "[[corner]]",
            f'name = "{name}"',
            f'process = "{process}"',
            f"vdd = {vdd}",
            f"temp = {temp}",
            f'res = "{passives}"',
            f'cap = "{passives}"',
            f"params = {{ vddd = {vdd} }}",
            "",
        ]
    return "\n".join(lines)


def result_rows(table_text):
    """Rows of a signoff table (markdown), without its header; an empty or headerless table fails."""
    lines = [line for line in table_text.splitlines() if line.startswith("|")]
    if len(lines) < 2 or not lines[0].startswith("| Row |") or set(lines[1]) - set("|-: "):
        raise CrossingError("the signoff table has no header")
    rows = lines[2:]
    if not rows:
        raise CrossingError("the signoff table has no rows")
    for row in rows:
        if row.count("|") != lines[0].count("|"):
            raise CrossingError(f"garbled table row: {row}")
    return lines[0], rows


def run(command, cwd):
    print("+", " ".join(command), flush=True)
    return subprocess.run(command, cwd=cwd).returncode


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--strobe-samples", type=int, default=10)
    parser.add_argument("--trigger-samples", type=int, default=30)
    parser.add_argument("--receiver-samples", type=int, default=30)
    parser.add_argument("--out", default="doc/crossings.md")
    args = parser.parse_args(argv)
    try:
        return cross(args)
    except (OSError, subprocess.CalledProcessError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1


def cross(args):
    root = pathlib.Path(__file__).resolve().parent.parent
    scratch = root / "build" / "crossings"
    project = scratch / "project"
    if scratch.exists():
        shutil.rmtree(scratch)
    scratch.mkdir(parents=True)

    # a clone of the committed project whose limits copy gains the crossings
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                            capture_output=True, text=True, check=True).stdout.strip()
    subprocess.run(["git", "clone", "-q", str(root), str(project)], check=True)
    with open(project / LIMITS, "a") as handle:
        handle.write(corner_table(CROSSINGS))
    subprocess.run(["make", "-s", "cosim", "layout"], cwd=project, check=True)

    corners = ",".join(name for name, *_ in CROSSINGS)
    groups = [("nominal", NOMINAL, 0)]
    counts = {"strobe": args.strobe_samples, "trigger": args.trigger_samples,
              "receiver_skew": args.receiver_samples}
    groups += [(bench, [bench], counts[bench]) for bench in SAMPLED]
    sections = []
    status = 0
    for label, benches, samples in groups:
        out = scratch / label
        code = run(["signoff", "sim", CONFIG, *benches, "--corner", corners,
                    "-j", str(args.jobs), "--out", str(out), "--samples", str(samples)],
                   cwd=project)
        table = out / "spec" / "table.md"
        try:
            header, rows = result_rows(table.read_text())
        except (OSError, CrossingError) as error:
            print(f"crossings: {label}: {error}", file=sys.stderr)
            header, rows = "| Row |", [f"| {label} benches | no table: {error} |"]
            status = 1
        if code != 0:
            status = 1
        sections.append((label, benches, samples, header, rows, code))

    today = datetime.date.today().isoformat()
    lines = [
        "Crossed corners",
        "===============",
        "",
        f"Generated by scripts/crossings.py (`make crossings`) on {today} from commit {commit}.",
        "Each bench ran with `signoff sim` in a scratch clone whose copy of the limits file gained",
        "these corners; the table is what signoff printed, and Status is its judgement.",
        "",
        "| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    lines += [f"| {name} | {process} | {vdd} | {temp} | {passives} |"
              for name, process, vdd, temp, passives in CROSSINGS]
    for label, benches, samples, header, rows, code in sections:
        kind = "nominal" if samples == 0 else f"{samples} mismatch samples"
        lines += ["", f"{', '.join(benches)} ({kind}; signoff sim exit {code}):", "",
                  header, "|" + "---|" * (header.count("|") - 1)] + rows
    (root / args.out).write_text("\n".join(lines) + "\n")
    print(f"crossings: wrote {args.out}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
