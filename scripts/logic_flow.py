#!/usr/bin/env python3
# Strix logic through the stock OpenROAD flow

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow" / "strix_logic"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "constraint.sdc"
TIMING = FLOW / "timing.tcl"
PLATFORM = "sky130hd"
DESIGN = "strix_logic"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = ["slow", "fast"]

DRC_HEADER = "violation type:"
DRC_TOTAL = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_TOTAL = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_LINE = re.compile(
    r"Net: \S+|  Pin: .+|    Layer: \S+|      (Partial|Cumulative) area ratio: +[-\d.]+"
    r"|      Required ratio: +[-\d.]+ \([\w ]+\)( \(VIOLATED\))?|Warning: .*"
)
WORST_SLACK = re.compile(r"worst slack (max|min) (\S+)")
ANNOTATION = re.compile(r"timing: corner (\S+), (\d+) unannotated loaded drivers")


class FlowError(Exception):
    """A flow step that failed, or a report that cannot be read."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FlowError(f"{path} cannot be read: {error}") from None


def last_count(pattern, text, what):
    found = pattern.findall(text)
    if not found:
        raise FlowError(f"the log has no {what}")
    return int(found[-1])


def count_drc(report, log):
    """Violations in the detailed router's report, checked against its log's last total."""
    count = 0
    for line in report.splitlines():
        if line.startswith(DRC_HEADER):
            count += 1
        elif line.strip() and not (count and line[0].isspace()):
            raise FlowError(f"unreadable line in the routing DRC report: {line!r}")
    total = last_count(DRC_TOTAL, log, "detailed routing total")
    if total != count:
        raise FlowError(f"the routing DRC report holds {count} violations, its log {total}")
    return count


def count_antenna(report, log):
    """Nets marked violated in the antenna report, checked against its log's last total."""
    nets = set()
    net = None
    for line in report.splitlines():
        if not line.strip():
            continue
        if not ANTENNA_LINE.fullmatch(line.rstrip()):
            raise FlowError(f"unreadable line in the antenna report: {line!r}")
        if line.startswith("Net: "):
            net = line.split()[1]
        elif line.rstrip().endswith("(VIOLATED)"):
            if net is None:
                raise FlowError("the antenna report marks a violation outside any net")
            nets.add(net)
    total = last_count(ANTENNA_TOTAL, log, "antenna total")
    if total != len(nets):
        raise FlowError(f"the antenna report marks {len(nets)} nets, its log {total}")
    return len(nets)


def parse_timing(text, corner):
    """Worst setup and hold slack in ns from one corner's timing log."""
    annotation = ANNOTATION.findall(text)
    if len(annotation) != 1 or annotation[0][0] != corner:
        raise FlowError(f"the {corner} timing log has no parasitic annotation line for its corner")
    if int(annotation[0][1]):
        raise FlowError(f"{annotation[0][1]} loaded drivers have no routed parasitics at {corner}")
    slack = {}
    for kind, value in WORST_SLACK.findall(text):
        if kind in slack:
            raise FlowError(f"the {corner} timing log has two worst {kind} slacks")
        try:
            slack[kind] = float(value)
        except ValueError:
            raise FlowError(f"the {corner} worst {kind} slack is {value!r}, not a number") from None
        if not math.isfinite(slack[kind]) or abs(slack[kind]) > 1e6:
            raise FlowError(f"the {corner} worst {kind} slack is {value}, so no path was timed")
    for kind in ("max", "min"):
        if kind not in slack:
            raise FlowError(f"the {corner} timing log has no worst {kind} slack")
    return slack["max"], slack["min"]


def flow_make(work, targets, log=None):
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *targets]
    env = dict(os.environ, TMPDIR="/tmp")
    if log is None:
        return subprocess.run(command, cwd=work, env=env, capture_output=True, text=True)
    with open(log, "a") as stream:
        return subprocess.run(command, cwd=work, env=env, stdout=stream, stderr=subprocess.STDOUT, text=True)


def flow_variables(work, names):
    result = flow_make(work, [f"print-{name}" for name in names])
    if result.returncode != 0:
        raise FlowError(f"the flow's variables cannot be read: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow sets no {name}")
    return values


def run_flow(work):
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    for name in ("make", "openroad", "yosys"):
        if shutil.which(name) is None:
            raise FlowError(f"{name} is not on PATH")

    # start from an empty folder so that no report of an earlier run is read
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log = work / "flow.log"
    for stage in STAGES:
        print(f"logic_flow: {stage}", flush=True)
        result = flow_make(work, [stage], log)
        if result.returncode != 0:
            tail = read_text(log).splitlines()[-30:]
            print("\n".join(tail))
            raise FlowError(f"the flow stopped in {stage} ({result.returncode}); see {log}")


def time_corner(work, corner, variables, results, out):
    """Time the routed design with one corner's Liberty loaded."""
    libraries = variables[f"{corner.upper()}_LIB_FILES"].split()
    if len(libraries) != 1:
        raise FlowError(f"{corner} has {len(libraries)} Liberty files, expected one")
    for path in [libraries[0], results / "6_final.odb", results / "6_final.spef", SDC]:
        if not Path(path).is_file():
            raise FlowError(f"{path} is missing")
    env = dict(os.environ, STRIX_CORNER=corner, STRIX_LIBERTY=libraries[0], STRIX_SDC=str(SDC),
               STRIX_ODB=str(results / "6_final.odb"), STRIX_SPEF=str(results / "6_final.spef"))
    log = out / f"timing_{corner}.log"
    command = [variables["OPENROAD_EXE"], "-exit", "-no_init", "-no_splash", "-threads", "1", str(TIMING)]
    print(f"logic_flow: timing at {corner} ({Path(libraries[0]).name})", flush=True)
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=work, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"timing at {corner} failed ({result.returncode}); see {log}")
    return parse_timing(read_text(log), corner)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Route the logic with the stock flow, then time and check it.")
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_flow")))
    args = parser.parse_args(argv)
    out = args.out.resolve()
    work = out / "orfs"

    try:
        out.mkdir(parents=True, exist_ok=True)
        run_flow(work)
        variables = flow_variables(work, ["SLOW_LIB_FILES", "FAST_LIB_FILES", "OPENROAD_EXE"])
        results = work / "results" / PLATFORM / DESIGN / "base"
        reports = work / "reports" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        if not (results / "6_final.gds").is_file():
            raise FlowError("the flow wrote no 6_final.gds")

        # slack at each corner, one corner loaded at a time
        slack = {}
        for corner in CORNERS:
            setup, hold = time_corner(work, corner, variables, results, out)
            print(f"logic_flow: {corner} worst setup slack {setup:.4f} ns, worst hold slack {hold:.4f} ns")
            slack[corner] = min(setup, hold)

        # violations left after detailed routing
        route_log = read_text(logs / "5_2_route.log")
        drc = count_drc(read_text(reports / "5_route_drc.rpt"), route_log)
        antenna = count_antenna(read_text(reports / "drt_antennas.log"), route_log)
        print(f"logic_flow: {drc} routing DRC violations, {antenna} antenna violations")
    except FlowError as error:
        print(f"logic_flow: error: {error}", flush=True)
        return 1

    for corner in CORNERS:
        print(f"{corner}_slack_ns = {slack[corner]:.4f}")
    print(f"violations = {drc + antenna}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
