#!/usr/bin/env python3
"""Acquisition controller through the stock OpenROAD flow: route violations and worst slacks.
Run by signoff as the controller_flow bench, or with --reports on a finished run."""
import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
CORNERS = ("slow", "fast")
RUN = Path("sky130hd/acq_controller/base")
NUM_CORES = 2

SLACK = re.compile(r"^\s*(-?\d+\.(\d+))\s+slack \((MET|VIOLATED)\)\s*$")
DRC_LINES = (re.compile(r"^violation type: \S"), re.compile(r"^\s+srcs: "), re.compile(r"^\s+bbox = "))


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def path_slacks(text, corner):
    """(path type, slack) of every path in a report_checks report of one corner."""
    paths = []
    for block in text.split("Startpoint: ")[1:]:
        kind = re.search(r"^Path Type: (max|min)\s*$", block, re.M)
        where = re.search(r"^Corner: (\S+)\s*$", block, re.M)
        slacks = [match for match in map(SLACK.match, block.splitlines()) if match]
        if not kind or not where or len(slacks) != 1:
            raise FlowError(f"garbled path in the {corner} report")
        if where.group(1) != corner:
            raise FlowError(f"the {corner} report holds a path of corner {where.group(1)}")

        value, decimals, verdict = slacks[0].groups()
        slack = float(value)
        if verdict == "MET" and slack < 0 or verdict == "VIOLATED" and slack > 0:
            raise FlowError(f"slack {value} marked {verdict} in the {corner} report")
        # A violation that rounds to -0.000 stays negative, one step of the last digit.
        if verdict == "VIOLATED" and slack == 0:
            slack = -(10.0 ** -len(decimals))
        paths.append((kind.group(1), slack))
    return paths


def corner_slacks(text, corner):
    """Worst setup and hold slack of one corner's report."""
    paths = path_slacks(text, corner)
    setup = [slack for kind, slack in paths if kind == "max"]
    hold = [slack for kind, slack in paths if kind == "min"]
    if not setup or not hold:
        raise FlowError(f"the {corner} report lacks its setup or hold paths")
    return min(setup), min(hold)


def worst_slacks(reports):
    """Worst setup and hold slack over the corners, from {corner: report text}."""
    missing = [corner for corner in CORNERS if corner not in reports]
    if missing:
        raise FlowError(f"no report of corner {', '.join(missing)}")
    slacks = [corner_slacks(reports[corner], corner) for corner in CORNERS]
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


def drc_count(text):
    """Violations in the detailed router's DRC report, which is empty when clean."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise FlowError("garbled DRC report")
    for number, line in enumerate(lines):
        if not DRC_LINES[number % 3].match(line):
            raise FlowError(f"garbled DRC report: {line.strip()}")
    return len(lines) // 3


def route_violations(drc_text, metrics_text):
    """DRC violations left by the router, with the nets that break the antenna rule."""
    count = drc_count(drc_text)
    try:
        metrics = json.loads(metrics_text)
        counted = int(metrics["detailedroute__route__drc_errors"])
        antenna = int(metrics["detailedroute__antenna__violating__nets"])
    except (ValueError, TypeError, KeyError) as error:
        raise FlowError(f"garbled route metrics: {error}") from None
    if counted != count:
        raise FlowError(f"the DRC report lists {count} violations, the router counted {counted}")
    if antenna < 0:
        raise FlowError("the router did not check antennas")
    return count + antenna


def measure(reports, logs):
    """Figures from a finished run's reports and logs folders."""
    texts = {corner: read_text(Path(reports) / f"6_corner_{corner}.rpt") for corner in CORNERS}
    setup, hold = worst_slacks(texts)
    violations = route_violations(read_text(Path(reports) / "5_route_drc.rpt"),
                                  read_text(Path(logs) / "5_2_route.json"))
    for corner in CORNERS:
        corner_setup, corner_hold = corner_slacks(texts[corner], corner)
        print(f"{corner} corner: setup slack {corner_setup:.3f} ns, hold slack {corner_hold:.3f} ns")
    return {"route_violations": violations, "setup_slack_ns": setup, "hold_slack_ns": hold}


def run_flow(work):
    """The stock flow in work, from synthesis to the final report."""
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    # a fresh WORK_HOME, since make would take older results as done
    shutil.rmtree(work / "orfs", ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work / 'orfs'}", f"NUM_CORES={NUM_CORES}"]

    # Yosys caches Liberty under TMPDIR, and KLayout and OpenROAD's image step keep
    # settings and sockets under HOME and XDG_RUNTIME_DIR, so all three point into the
    # run folder.
    home, runtime, scratch = work / "home", work / "runtime", work / "tmp"
    home.mkdir(exist_ok=True)
    runtime.mkdir(mode=0o700, exist_ok=True)
    scratch.mkdir(exist_ok=True)
    environment = dict(os.environ, HOME=str(home), XDG_RUNTIME_DIR=str(runtime), TMPDIR=str(scratch),
                       XDG_CONFIG_HOME=str(home / ".config"), XDG_CACHE_HOME=str(home / ".cache"))

    # The flow is a make of its own, whatever make started signoff.
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        environment.pop(name, None)

    with open(log, "w") as output:
        status = subprocess.run(command, cwd=work, env=environment, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow CPU time: {used.ru_utime + used.ru_stime:.0f} s")
    if status:
        tail = log.read_text().splitlines()[-20:]
        raise FlowError("the flow stopped with status {}:\n{}".format(status, "\n".join(tail)))
    return work / "orfs" / "reports" / RUN, work / "orfs" / "logs" / RUN


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports", metavar="WORK_HOME",
                        help="read the reports of a finished run again without running the flow")
    options = parser.parse_args(argv[1:])
    try:
        if options.reports:
            work_home = Path(options.reports)
            folders = work_home / "reports" / RUN, work_home / "logs" / RUN
        elif os.environ.get("SIGNOFF_DIR"):
            folders = run_flow(Path(os.environ["SIGNOFF_DIR"]).resolve())
        else:
            parser.error("give --reports WORK_HOME, or run the bench through signoff, which sets SIGNOFF_DIR")
        figures = measure(*folders)
    except FlowError as error:
        print(f"controller_flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
