#!/usr/bin/env python3
# Strix logic bench in Icarus

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "logic" / "strix_logic_tb.sv"
RTL = ROOT / "rtl" / "strix_logic.sv"
GATE = ROOT / "build" / "logic" / "strix_logic.v"
SEED = 1729
CYCLES = 40000

# Icarus 13 cannot elaborate the kit's timing views, so the gate-level run uses the functional ones.
CELL_DEFINES = ["FUNCTIONAL", "UNIT_DELAY=#1"]
CELL_FILES = ["primitives.v", "sky130_fd_sc_hd.v"]

SUMMARY = re.compile(
    r"summary: view (?P<view>\S+), cycles (?P<cycles>\d+), checks (?P<checks>\d+), "
    r"failures (?P<failures>\d+), unknown outputs (?P<unknown_outputs>\d+)"
)


class BenchError(Exception):
    """A run that did not finish or whose record cannot be read."""


def parse_summary(text, least_cycles=1):
    """Counts from the one summary line of a testbench log."""
    lines = [line.strip() for line in text.splitlines() if line.startswith("summary:")]
    if not lines:
        raise BenchError("the log has no summary line, so the run did not finish")
    if len(lines) > 1:
        raise BenchError(f"the log has {len(lines)} summary lines")
    match = SUMMARY.fullmatch(lines[0])
    if not match:
        raise BenchError(f"garbled summary line: {lines[0]!r}")
    counts = {key: int(value) for key, value in match.groupdict().items() if key != "view"}
    counts["view"] = match["view"]
    if counts["checks"] == 0:
        raise BenchError("the run made no checks")
    if counts["cycles"] < least_cycles:
        raise BenchError(f"the run stopped at cycle {counts['cycles']} of {least_cycles}")
    return counts


def cell_models():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    files = [folder / name for name in CELL_FILES]
    for path in files:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return files


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def run_view(view, design_files, defines, out, cycles, seed):
    """Compile and run the testbench around one view of the logic."""
    for path in [BENCH, *design_files]:
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing")

    # compile
    image = out / f"{view}.vvp"
    command = [tool("iverilog"), "-g2012", "-o", str(image)]
    command += [f"-D{define}" for define in defines]
    command += [str(BENCH), *map(str, design_files)]
    print(f"logic_tb: compiling {view}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    (out / f"{view}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stdout.write(result.stdout + result.stderr)
        raise BenchError(f"iverilog failed on {view} ({result.returncode})")

    # run, passing progress through
    print(f"logic_tb: running {view}, {cycles} cycles, seed {seed}", flush=True)
    command = [tool("vvp"), "-n", str(image), f"+view={view}", f"+seed={seed}", f"+cycles={cycles}"]
    lines = []
    with subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            lines.append(line)
            print(line, end="", flush=True)
    text = "".join(lines)
    (out / f"{view}.log").write_text(text)
    if process.returncode != 0:
        raise BenchError(f"vvp failed on {view} ({process.returncode})")
    return parse_summary(text, least_cycles=cycles)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the logic testbench on the RTL and the gate-level netlist.")
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_tb")))
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--gate", type=Path, default=GATE)
    parser.add_argument("--views", default="rtl,gate", help="comma-separated: rtl, gate")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)

    args.out.mkdir(parents=True, exist_ok=True)
    views = [view for view in args.views.split(",") if view]
    try:
        results = []
        for view in views:
            if view == "rtl":
                results.append(run_view("rtl", [args.rtl], [], args.out, args.cycles, args.seed))
            elif view == "gate":
                files = [*cell_models(), args.gate]
                results.append(run_view("gate", files, CELL_DEFINES, args.out, args.cycles, args.seed))
            else:
                raise BenchError(f"unknown view {view!r}")
        if not results:
            raise BenchError("no view to run")
    except BenchError as error:
        print(f"logic_tb: error: {error}", flush=True)
        return 1

    # report the sums over every view
    for counts in results:
        print(f"logic_tb: {counts['view']} made {counts['checks']} checks over {counts['cycles']} cycles, "
              f"{counts['failures']} failed, {counts['unknown_outputs']} outputs unknown after reset")
    print(f"failures = {sum(counts['failures'] for counts in results)}")
    print(f"unknown_outputs = {sum(counts['unknown_outputs'] for counts in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
