#!/usr/bin/env python3
# Strix datasheet plots

import argparse
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from strixlib import bitstream  # noqa: E402

LIMITS = ROOT / "signoff" / "strix.limits.toml"
CORNER = "tt"
FULL_SCALE_UA = 4.0
STEP_LENGTH = 20e-6
LINEAR_LIMIT = 0.5
BAND_HZ = 4e3
WIDTH_IN, HEIGHT_IN, DPI = 6.0, 4.0, 100
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


class PlotError(Exception):
    """A run folder or file that cannot give its plot."""


# run folders and their files

def run_folder(runs, bench, case=CORNER):
    return Path(runs) / f"strix.sim.{bench}" / "spec" / bench / case


def read_table(path, columns, rows=3):
    """A whitespace table of numbers with exactly this many columns; '#' lines are comments."""
    path = Path(path)
    if not path.exists():
        raise PlotError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2, comments="#")
    except ValueError as error:
        raise PlotError(f"{path} cannot be read: {error}") from None
    if table.shape[0] < rows:
        raise PlotError(f"{path} holds {table.shape[0]} rows, fewer than {rows}")
    if table.shape[1] != columns:
        raise PlotError(f"{path} has {table.shape[1]} columns, expected {columns}")
    if not np.all(np.isfinite(table)):
        raise PlotError(f"{path} holds values that are not numbers")
    return table


def read_figures(path):
    """Figures printed by a deck as 'name = number'."""
    path = Path(path)
    if not path.exists():
        raise PlotError(f"{path} is missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def netlist_source(folder):
    """What a run simulated, from the header of the cells that signoff wrote for it."""
    cells = Path(folder) / "cells.spice"
    if not cells.exists():
        raise PlotError(f"{cells} is missing, so the run's netlist is unknown")
    text = cells.read_text(errors="replace")
    if "strix_int1_core, extracted by the project" in text:
        return "extracted int1 core (fingers merged), other blocks schematic"
    if "strix_int1_core, extracted by Magic" in text:
        return "extracted int1 core, other blocks schematic"
    return "schematic"


def read_cycles(folder):
    """The 'name value' lines that a deck writes to cycles.txt."""
    path = Path(folder) / "cycles.txt"
    if not path.exists():
        raise PlotError(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != 2:
                raise ValueError
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise PlotError(f"{path}: cannot read {line!r}") from None
    return values


def corner_vdd(corner=CORNER, limits=LIMITS):
    for entry in tomllib.loads(Path(limits).read_text()).get("corner", []):
        if entry.get("name") == corner:
            return float(entry["vdd"])
    raise PlotError(f"{limits} has no corner {corner}")


def transfer_row(limits=LIMITS):
    """Input levels in uA and the density error limit of the transfer row."""
    for row in tomllib.loads(Path(limits).read_text()).get("spec", []):
        if row.get("name") == "transfer":
            return [float(level) for level in row["at"]["idc_ua"]], float(row["max"])
    raise PlotError(f"{limits} has no transfer row")


# data behind each plot

def transfer_points(runs, levels, vdd):
    """Input in uA, measured ones density and its error from the ideal, one entry per level."""
    inputs, densities = [], []
    for level in levels:
        folder = run_folder(runs, "transfer", f"{CORNER}_idc_ua_{level:g}")
        try:
            figures = bitstream.post_density(folder, vdd, idc_ua=level)
        except (bitstream.MeasureError, KeyError) as error:
            raise PlotError(f"transfer at {level:g} uA: {error}") from None
        inputs.append(level)
        densities.append(figures["density"])
    inputs = np.array(inputs)
    densities = np.array(densities)
    return inputs, densities, densities - bitstream.ideal_density(inputs, FULL_SCALE_UA)


def step_traces(folder, vdd, run=0):
    """Time in us, the virtual grounds' difference in mV, the first state in V and the bits."""
    folder = Path(folder)
    names = ["bs", "vgp", "vgn", "v2p", "v2n", "vmid", "v1p", "v1n"]
    timing = read_cycles(folder)
    try:
        wave = bitstream.read_wrdata(folder / f"step{run}.dat", names)
        bits = bitstream.sample_bits(wave["time"], wave["bs"], timing["first_sample_s"],
                                     int(timing["cycles"]), vdd / 2)
        start = timing[f"step_s{run}"]
    except (bitstream.MeasureError, KeyError) as error:
        raise PlotError(f"step run {run} in {folder}: {error}") from None
    sample_times = timing["first_sample_s"] + bitstream.PERIOD * np.arange(bits.size)
    return {
        "time_us": 1e6 * wave["time"],
        "virtual_ground_mv": 1e3 * (wave["vgp"] - wave["vgn"]),
        "state_v": wave["v1p"] - wave["v1n"],
        "bit_us": 1e6 * sample_times,
        "bits": bits,
        "start_us": 1e6 * start,
        "end_us": 1e6 * (start + STEP_LENGTH),
    }


def clamp_curve(folder):
    """First state in V and injection in A, checked to be restoring."""
    path = Path(folder) / "clamp_curve.dat"
    table = read_table(path, 2)
    state, injection = table[:, 0], table[:, 1]
    if np.any(np.diff(state) <= 0):
        raise PlotError(f"{path}: the state does not rise from row to row")
    pushing = (state * injection > 0) & (np.abs(injection) > 1e-12)
    if np.any(pushing):
        raise PlotError(f"{path}: the injection pushes the state outwards at {state[pushing][0]:.3f} V")
    return state, injection


def loop_gain(folder):
    """Frequency in Hz, loop gain in dB and phase in degrees from the clamp loop's wrdata file."""
    path = Path(folder) / "clamp_loop_gain.dat"
    table = read_table(path, 4)
    if not np.allclose(table[:, 0], table[:, 2], rtol=1e-9, atol=0):
        raise PlotError(f"{path}: the magnitude and phase columns are on different frequencies")
    frequency = table[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise PlotError(f"{path}: the frequencies are not positive and rising")
    return frequency, table[:, 1], table[:, 3]


def crossover(frequency, gain_db, phase_deg):
    """Frequency and phase margin at the first fall of the loop gain through 0 dB.

    Both are interpolated on a log frequency axis, as benches/lib/loop_margin.sp does.
    """
    above = gain_db >= 0
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if falls.size == 0:
        raise PlotError("the loop gain never falls through 0 dB")
    index = falls[0]
    share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    unity = frequency[index] * (frequency[index + 1] / frequency[index]) ** share
    phase = phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index])
    return unity, 180 + phase


def read_spectrum(folder):
    """Frequency in Hz, power per bin in dBFS, and the amplitude and SNDR named in the header."""
    path = Path(folder) / "spectrum.dat"
    table = read_table(path, 2, rows=8)
    header = " ".join(line.lstrip("#").strip() for line in path.read_text().splitlines()
                      if line.startswith("#"))
    amplitude = re.search(r"(-?\d+(?:\.\d+)?)\s*dBFS", header)
    sndr = re.search(r"SNDR\s*(-?\d+(?:\.\d+)?)\s*dB", header)
    if amplitude is None or sndr is None:
        raise PlotError(f"{path}: the header names no amplitude in dBFS or no SNDR")
    frequency = table[:, 0]
    if frequency[0] < 0 or np.any(np.diff(frequency) <= 0):
        raise PlotError(f"{path}: the frequencies are not rising from zero or above")
    return frequency, table[:, 1], float(amplitude.group(1)), float(sndr.group(1))


# drawing

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed (python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8.5, "lines.linewidth": 1.0})
    return plt


def title(subject, source, bench, corners):
    return f"{subject}\n{source} (signoff sim {bench} --corner {corners})"


def save(figure, path, runs):
    plt = pyplot()
    runs = Path(runs).resolve()
    if runs.is_relative_to(ROOT):
        runs = runs.relative_to(ROOT)
    figure.savefig(path, dpi=DPI, metadata={"Description": f"Generated by scripts/plots.py from {runs}"})
    plt.close(figure)
    print(f"plots: wrote {path} ({Path(path).stat().st_size / 1024:.0f} kB)", flush=True)


def draw_transfer(runs, out):
    levels, limit = transfer_row()
    vdd = corner_vdd()
    print(f"plots: dc_transfer from {len(levels)} transfer runs at {CORNER}", flush=True)
    inputs, densities, errors = transfer_points(runs, levels, vdd)
    source = netlist_source(run_folder(runs, "transfer", f"{CORNER}_idc_ua_{levels[0]:g}"))

    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN),
                                         gridspec_kw={"height_ratios": [2, 1]})
    line = np.linspace(-FULL_SCALE_UA, FULL_SCALE_UA, 2)
    top.plot(line, bitstream.ideal_density(line, FULL_SCALE_UA), color="0.6", label="ideal (1 + I_d / 4 uA) / 2")
    top.plot(inputs, densities, "o", color="C0", label="200 cycles")
    top.set_ylabel("ones density")
    top.legend(loc="upper left")
    top.grid(alpha=0.3)
    bottom.axhline(0, color="0.6")
    for sign in (-1, 1):
        bottom.axhline(sign * limit, color="C3", linestyle="--", linewidth=0.8)
    bottom.text(-FULL_SCALE_UA, limit, f"limit {limit:g}", va="bottom", color="C3")
    bottom.plot(inputs, errors, "o-", color="C0")
    bottom.set_ylim(-1.5 * limit, 1.5 * limit)
    bottom.set_xlabel("differential DC input I_d (uA)")
    bottom.set_ylabel("density error")
    bottom.grid(alpha=0.3)
    top.set_title(title(f"DC transfer at {CORNER}", source, "transfer", CORNER))
    figure.tight_layout()
    save(figure, Path(out) / "dc_transfer.png", run_folder(runs, "transfer", f"{CORNER}_idc_ua_*"))


def draw_step(runs, out):
    folder = run_folder(runs, "step")
    print(f"plots: step_response from {folder}", flush=True)
    traces = step_traces(folder, corner_vdd())
    source = netlist_source(folder)

    plt = pyplot()
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN),
                                gridspec_kw={"height_ratios": [2, 2, 1]})
    axes[0].plot(traces["time_us"], traces["virtual_ground_mv"], color="C0")
    axes[0].set_ylabel("v(iin_p) - v(iin_n)\n(mV)")
    axes[1].plot(traces["time_us"], traces["state_v"], color="C1")
    axes[1].set_ylabel("v1p - v1n (V)")
    axes[2].step(traces["bit_us"], traces["bits"], where="mid", color="C2")
    axes[2].set_ylim(-0.2, 1.2)
    axes[2].set_yticks([0, 1])
    axes[2].set_ylabel("bit")
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.axvspan(traces["start_us"], traces["end_us"], color="C3", alpha=0.12, linewidth=0)
        axis.grid(alpha=0.3)
    axes[1].text(traces["end_us"], 0.92, " 3 x FS for 20 us", transform=axes[1].get_xaxis_transform(),
                 va="top", color="C3")
    axes[0].set_title(title(f"Step to 3 x FS and back to FS / 2 at {CORNER} (step0.dat)", source, "step", CORNER))
    figure.tight_layout()
    save(figure, Path(out) / "step_response.png", folder)


def draw_clamp(runs, out):
    curves = {}
    for corner in ("tt", "ss", "ff"):
        folder = run_folder(runs, "clamp_curve", corner)
        if corner != CORNER and not (folder / "clamp_curve.dat").exists():
            print(f"plots: no clamp_curve run at {corner}, drawn without it", flush=True)
            continue
        print(f"plots: clamp_injection from {folder}", flush=True)
        curves[corner] = clamp_curve(folder)
    source = netlist_source(run_folder(runs, "clamp_curve"))

    plt = pyplot()
    figure, axis = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    for corner, (state, injection) in curves.items():
        axis.semilogy(state, np.maximum(np.abs(injection), 1e-15), label=corner)
    for sign in (-1, 1):
        axis.axvline(sign * LINEAR_LIMIT, color="0.4", linestyle="--", linewidth=0.8)
    axis.text(LINEAR_LIMIT, 0.03, " linear swing limit", transform=axis.get_xaxis_transform(), color="0.3")
    axis.set_ylim(1e-13, 1e-3)
    axis.set_xlabel("first state v1p - v1n (V)")
    axis.set_ylabel("injection |I_d equivalent| (A)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(loc="lower right")
    axis.set_title(title("Clamp injection as a change of I_d", f"clamp cell {source}", "clamp_curve",
                         ",".join(curves)))
    figure.tight_layout()
    save(figure, Path(out) / "clamp_injection.png", run_folder(runs, "clamp_curve", "*"))


def draw_clamp_loop(runs, out):
    folder = run_folder(runs, "clamp_loop")
    print(f"plots: clamp_loop_gain from {folder}", flush=True)
    frequency, gain_db, phase_deg = loop_gain(folder)
    unity, margin = crossover(frequency, gain_db, phase_deg)
    printed = read_figures(folder / "run.log")
    if "pm_deg" not in printed:
        raise PlotError(f"{folder / 'run.log'} holds no pm_deg")
    if abs(printed["pm_deg"] - margin) > 0.5:
        raise PlotError(f"the curve gives {margin:.2f} deg of margin, the bench printed {printed['pm_deg']:.2f}")
    source = netlist_source(folder)

    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN))
    top.semilogx(frequency, gain_db, color="C0")
    top.axhline(0, color="0.6")
    top.set_ylabel("loop gain (dB)")
    bottom.semilogx(frequency, phase_deg, color="C1")
    bottom.axhline(-180, color="0.6")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axis in (top, bottom):
        axis.axvline(unity, color="C3", linestyle="--", linewidth=0.8)
        axis.grid(alpha=0.3, which="both")
    bottom.annotate(f"phase margin {margin:.1f} deg\nat {unity / 1e3:.0f} kHz", xy=(unity, margin - 180),
                    xytext=(0.45, 0.12), textcoords="axes fraction", arrowprops={"arrowstyle": "->"})
    top.set_title(title(f"Clamp loop gain at {CORNER}, clamp engaged", source, "clamp_loop", CORNER))
    figure.tight_layout()
    save(figure, Path(out) / "clamp_loop_gain.png", folder)


def draw_spectrum(runs, out):
    folder = run_folder(runs, "model")
    print(f"plots: model_spectrum from {folder}", flush=True)
    frequency, power, amplitude, sndr = read_spectrum(folder)
    shown = frequency > 0

    plt = pyplot()
    figure, axis = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    axis.semilogx(frequency[shown], power[shown], color="C0", linewidth=0.6)
    axis.axvline(BAND_HZ, color="C3", linestyle="--", linewidth=0.8)
    axis.text(BAND_HZ, 0.97, " 4 kHz band edge", transform=axis.get_xaxis_transform(), va="top", color="C3")
    axis.text(0.02, 0.05, f"tone {amplitude:g} dBFS, SNDR {sndr:.1f} dB in 4 kHz\n"
              "noise in the model is a .noise estimate", transform=axis.transAxes,
              bbox={"facecolor": "white", "edgecolor": "0.7"})
    axis.set_ylim(max(np.min(power[shown]), -200) - 5, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power per bin (dBFS)")
    axis.grid(alpha=0.3, which="both")
    axis.set_title(title(f"Output spectrum at peak SNDR, {CORNER}", "behavioural model", "model", CORNER))
    figure.tight_layout()
    save(figure, Path(out) / "model_spectrum.png", folder)


PLOTS = {
    "dc_transfer": draw_transfer,
    "step_response": draw_step,
    "clamp_injection": draw_clamp,
    "clamp_loop_gain": draw_clamp_loop,
    "model_spectrum": draw_spectrum,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from signoff sim runs.")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"any of {', '.join(PLOTS)}; all by default")
    parser.add_argument("--runs", default=str(ROOT / "build" / "signoff"), help="signoff's build folder")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files")
    args = parser.parse_args(argv)
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}")
    Path(args.out).mkdir(parents=True, exist_ok=True)

    failed = []
    for name in args.plots or PLOTS:
        try:
            PLOTS[name](args.runs, args.out)
        except PlotError as error:
            print(f"plots: {name} failed: {error}", file=sys.stderr, flush=True)
            failed.append(name)
    if failed:
        print(f"plots: {len(failed)} failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
