"""Strix model bench

Runs the block decks at this corner through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, builds the model's parameters from what they print and
write, and prints the model's figures. Run from the project's root:
python3 -m model.bench
"""

import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import measure
from model.strix_model import (CLOCK_HZ, FULL_SCALE, Curve, NoiseSpectrum, Parameters, parameters_from_record,
                               parameters_to_record, simulate, tone_with_bursts)
from strixlib import bitstream

ROOT = Path(__file__).resolve().parent.parent

# block decks and the figures each must print, longest first
DECKS = {
    "loop_coeff": ["u1_mv", "k2_term_mv", "k1", "k2", "k3", "delay_up_ns", "delay_down_ns",
                   "dac_one_ua", "dac_zero_ua"],
    "density": [],
    "comp_dc": ["offset_mv", "hysteresis_mv", "delay_10mv_ns", "delay_1mv_ns", "delay_0p1mv_ns"],
    "clamp_curve": ["release_mv"],
    "noise": ["i_dac_low_na", "i_dac_high_na", "i_floor_low_na", "i_floor_high_na", "snr_noise_db"],
    "limiter_curve": [],
    "ota2_dc": ["gm_us"],
    "ota1_ac": ["gain_db"],
}

# four decks at a time, each a single-threaded ngspice in its own folder: the three longest
# start together, so a corner takes about as long as loop_coeff alone
WORKERS = 4

SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
              "set ngbehavior=hsa"]

CYCLES = 65536
SETTLE = 2048
TONE_BIN = 67
SWEEP_DBFS = [-12, -9, -7, -6, -5, -4, -3.5, -3, -2.5, -2, -1.5, -1]
BURST_DBFS = -6
BURST_LEVEL = 3.0
BURST_FIRST = 4096
BURST_EVERY = 8192
BURST_SECONDS = 20e-6
RECOVERY = 20
NOISE_SEED = 1
BANDS = ((10.0, 400.0), (400.0, 4000.0))

# the quarter-scale run: the integrators leave reset at rising edge 4, density counts cycles 6 to 205
RELEASE_CYCLE = 4
DENSITY_FIRST = 6
DENSITY_CYCLES = 200
DENSITY_INPUT = 0.25

# ngspice prints a vector that lives in the constants plot as const.NAME
FIGURE = re.compile(r"^\s*(?:const\.)?([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class BenchError(Exception):
    """A block run that cannot give the model its parameters."""


def subckt_names(netlist):
    names = set()
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            names.add(fields[1].lower())
    return names


def expand(path, dropped, seen=()):
    """Deck lines with project includes expanded and the cells that signoff supplies left out."""
    path = Path(path)
    if path in seen:
        raise BenchError(f"{path} includes itself")
    lines = []
    skipping = False
    for line in path.read_text().splitlines():
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if skipping:
            skipping = keyword != ".ends"
            continue
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() in dropped:
            skipping = True
            continue
        if keyword == ".include" and len(fields) > 1:
            name = fields[1].strip("\"'")
            for base in (path.parent, ROOT):
                if (base / name).exists():
                    lines += expand(base / name, dropped, seen + (path,))
                    break
            else:
                raise BenchError(f"{path}: cannot find {name}")
            continue
        lines.append(line)
    if skipping:
        raise BenchError(f"{path}: a .subckt has no .ends")
    return lines


def compose(deck, header, netlist):
    body = expand(ROOT / "benches" / f"{deck}.sp", subckt_names(netlist))
    title, rest = body[0], body[1:]
    return "\n".join([title, f".include {header}", f".include {netlist}"] + rest) + "\n"


def read_figures(log):
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run_deck(deck, folder, header, netlist):
    """Run one block deck in its own folder; its figures, checked."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(compose(deck, header, netlist))
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    print(f"model: running {deck}", flush=True)
    start = time.monotonic()
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    print(f"model: {deck} took {time.monotonic() - start:.0f} s", flush=True)
    text = (folder / "run.log").read_text()
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise BenchError(f"{deck} failed (exit {result.returncode}): {errors[:1]}; see {folder / 'run.log'}")
    figures = read_figures(text)
    missing = [name for name in DECKS[deck] if name not in figures]
    if missing:
        raise BenchError(f"{deck} printed no {', '.join(missing)}; see {folder / 'run.log'}")
    return figures


def read_curve(path, columns=2):
    """x and y of a wrdata file, sorted by x, duplicates dropped."""
    if not path.exists():
        raise BenchError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} cannot be read: {error}") from None
    if table.shape[1] != columns or table.shape[0] < 3 or not np.all(np.isfinite(table)):
        raise BenchError(f"{path} is not a curve of {columns} columns")
    x, index = np.unique(table[:, 0], return_index=True)
    return x, table[index, 1]


def parameters(figures, folders, overload_release=True):
    """Model parameters from the block runs, every one measured here."""
    loop = figures["loop_coeff"]
    unit1 = loop["u1_mv"] * 1e-3
    unit2 = loop["k2_term_mv"] * 1e-3
    if unit1 <= 0 or unit2 <= 0:
        raise BenchError("the states' units must be positive")
    period = 1 / CLOCK_HZ
    dac_one = loop["dac_one_ua"] * 1e-6
    dac_zero = loop["dac_zero_ua"] * 1e-6
    dac_mean = (dac_one + dac_zero) / 2

    # OTA2 per side against the first state, normalised to unit slope at zero
    v_side, i_side = read_curve(folders["ota2_dc"] / "ota2_curve.dat")
    state1 = 2 * v_side / unit1
    ota2 = Curve(state1, i_side)
    slope = ota2.slope_at_zero()
    if slope <= 0:
        raise BenchError("OTA2's curve does not rise through zero")
    ota2 = Curve(state1, i_side / slope)

    # clamp injection in input units, restoring
    v_clamp, i_clamp = read_curve(folders["clamp_curve"] / "clamp_curve.dat")
    clamp = Curve(v_clamp / unit1, -i_clamp / dac_mean)

    # limiter in second-state units per period, restoring, on OTA2's scale
    # OTA2 drives k2 ota2 = k2 i / slope per period, slope in A per first-state unit,
    # so a per-side current i_limit (A) into C2 moves the second state by k2 i_limit / slope.
    v_limit, i_limit = read_curve(folders["limiter_curve"] / "limiter_curve.dat")
    limiter = Curve(v_limit / unit2, -loop["k2"] * i_limit / slope)
    if np.any((i_limit * v_limit > 0) & (np.abs(i_limit) > 1e-12)):
        raise BenchError("the limiter's curve does not restore the second state")

    # comparator delay beyond loop_coeff's, which drives the comparator with 10 mV
    comparator = figures["comp_dc"]
    overdrive_mv = np.array([0.1, 1.0, 10.0])
    comparator_ns = np.array([comparator[name] for name in ("delay_0p1mv_ns", "delay_1mv_ns", "delay_10mv_ns")])
    if np.any(comparator_ns <= 0):
        raise BenchError("the comparator's delays must be positive")
    delay_extra = (comparator_ns - comparator_ns[-1]) * 1e-9 / period

    noise = figures["noise"]
    # overload release: the second integrator reset and the bit forced past the detectors' threshold
    # Runs of the design before the detectors carry no threshold; overload_release=False reads them.
    release = {"hold2": "none"}
    if overload_release:
        threshold = figures["clamp_curve"]["release_mv"] * 1e-3 / unit1
        if threshold <= 0:
            raise BenchError("the overload detectors' threshold must lie above zero")
        release = {"hold2": "reset", "hold_above": threshold, "hold_level": 0.0}

    return Parameters(
        k1=loop["k1"], k2=loop["k2"], k3=loop["k3"],
        **release,
        delay_up=loop["delay_up_ns"] * 1e-9 / period,
        delay_down=loop["delay_down_ns"] * 1e-9 / period,
        ota1_gain=10 ** (figures["ota1_ac"]["gain_db"] / 20),
        dac_one=dac_one / dac_mean, dac_zero=dac_zero / dac_mean, dac_gain=dac_mean / FULL_SCALE,
        ota2=ota2, clamp=clamp, limiter=limiter,
        delay_levels=(overdrive_mv * 1e-3 / unit2).tolist(), delay_extra=delay_extra.tolist(),
        offset=comparator["offset_mv"] * 1e-3 / unit2,
        hysteresis=comparator["hysteresis_mv"] * 1e-3 / unit2,
        floor_noise=NoiseSpectrum.from_bands(BANDS[0], BANDS[1], noise["i_floor_low_na"] * 1e-9,
                                             noise["i_floor_high_na"] * 1e-9),
        dac_noise=NoiseSpectrum.from_bands(BANDS[0], BANDS[1], noise["i_dac_low_na"] * 1e-9,
                                           noise["i_dac_high_na"] * 1e-9),
    )


def folder_figures(folder, overload_release=True):
    """Figures of a finished model run from its block logs, checked as run_deck checks them."""
    figures = {}
    for deck, names in DECKS.items():
        if not overload_release:
            names = [name for name in names if name != "release_mv"]
        log = Path(folder) / deck / "run.log"
        if not log.exists():
            raise BenchError(f"{log} is missing")
        figures[deck] = read_figures(log.read_text())
        missing = [name for name in names if name not in figures[deck]]
        if missing:
            raise BenchError(f"{log} holds no {', '.join(missing)}")
    return figures


def folder_parameters(folder, overload_release=True):
    """Parameters of a finished model run, rebuilt from its block results."""
    folder = Path(folder)
    return parameters(folder_figures(folder, overload_release), {deck: folder / deck for deck in DECKS},
                      overload_release)


def read_parameters(path):
    """Parameters and the whole record from a JSON file, after any leading '#' lines."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} is missing")
    lines = path.read_text().splitlines()
    while lines and lines[0].startswith("#"):
        lines.pop(0)
    try:
        record = json.loads("\n".join(lines))
        return parameters_from_record(record["parameters"]), record
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path} cannot be read: {error!r}") from None


def write_parameters(path, params, source, figures):
    loop = figures["loop_coeff"]
    record = {"written_by": "model/bench.py", "source": str(source), "unit1_mv": loop["u1_mv"],
              "unit2_mv": loop["k2_term_mv"], "parameters": parameters_to_record(params)}
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def sndr_sweep(params):
    """SNDR at each amplitude of the sweep, and the peak run's bits."""
    amplitudes = 10 ** (np.array(SWEEP_DBFS) / 20)
    inputs = np.vstack([tone_with_bursts(CYCLES, TONE_BIN, amplitude) for amplitude in amplitudes])
    bits = simulate(params, inputs, cycles_settle=SETTLE, noise_seed=NOISE_SEED)
    sndr = np.array([measure.sndr_db(measure.to_levels(row), TONE_BIN) for row in bits])
    return sndr, bits[int(np.argmax(sndr))]


def burst_loss(params):
    amplitude = 10 ** (BURST_DBFS / 20)
    length = BURST_SECONDS * CLOCK_HZ
    quiet_input = tone_with_bursts(CYCLES, TONE_BIN, amplitude)
    burst_input = tone_with_bursts(CYCLES, TONE_BIN, amplitude, BURST_LEVEL, BURST_FIRST, BURST_EVERY, length)
    bits = simulate(params, np.vstack([quiet_input, burst_input]), cycles_settle=SETTLE, noise_seed=NOISE_SEED)

    # references: the input clipped to full scale
    def quiet_reference(delay):
        return tone_with_bursts(CYCLES, TONE_BIN, amplitude, delay=delay, clip=1.0)

    def burst_reference(delay):
        return tone_with_bursts(CYCLES, TONE_BIN, amplitude, BURST_LEVEL, BURST_FIRST, BURST_EVERY, length,
                                delay=delay, clip=1.0)

    spans = measure.burst_spans(CYCLES, BURST_FIRST, BURST_EVERY, int(np.ceil(length)))
    return measure.burst_loss_db(measure.to_levels(bits[0]), measure.to_levels(bits[1]), quiet_reference,
                                 burst_reference, spans, RECOVERY, amplitude ** 2 / 2)


def model_density(params):
    """Ones density of the noiseless model over the quarter-scale run's cycles."""
    cycles = DENSITY_FIRST - RELEASE_CYCLE + DENSITY_CYCLES
    bits = simulate(params, np.full((1, cycles), DENSITY_INPUT))[0]
    return float(np.mean(bits[DENSITY_FIRST - RELEASE_CYCLE:]))


def write_spectrum(path, bits, dbfs, sndr):
    levels = measure.to_levels(bits)
    power = measure.power_spectrum(levels)
    frequency = np.fft.rfftfreq(len(levels), 1 / CLOCK_HZ)
    with np.errstate(divide="ignore"):
        # a full-scale sine has a mean square of 1/2
        level_db = 10 * np.log10(np.maximum(power, 1e-30) / 0.5)
    header = (f"written by model/bench.py: the model's output spectrum at {dbfs} dBFS, SNDR {sndr:.2f} dB,\n"
              f"Blackman-Harris window, {len(levels)} cycles; its noise is a .noise estimate\n"
              "frequency_hz power_dbfs")
    np.savetxt(path, np.column_stack([frequency, level_db]), header=header, fmt="%.6g")


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            print(f"model: {name} is not set", file=sys.stderr)
            return 2
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # block runs at this corner
    folders = {deck: folder / deck for deck in DECKS}
    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            runs = {deck: pool.submit(run_deck, deck, folders[deck], header, netlist) for deck in DECKS}
            figures = {deck: run.result() for deck, run in runs.items()}
        params = parameters(figures, folders)
        transistor_density = bitstream.post_density(folders["density"], vdd)["density"]
    except (BenchError, bitstream.MeasureError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # parameters used, kept beside the block runs
    print("model: parameters from the block runs", flush=True)
    write_parameters(folder / "parameters.json", params, folder, figures)
    used = {
        "k1": params.k1, "k2": params.k2, "k3": params.k3,
        "delay_up": params.delay_up, "delay_down": params.delay_down,
        "ota1_gain_db": figures["ota1_ac"]["gain_db"],
        "dac_gain": params.dac_gain, "dac_one": params.dac_one, "dac_zero": params.dac_zero,
        "offset_units": params.offset, "hysteresis_units": params.hysteresis,
        "delay_extra_1mv": params.delay_extra[1], "delay_extra_0p1mv": params.delay_extra[0],
        "unit1_mv": figures["loop_coeff"]["u1_mv"], "unit2_mv": figures["loop_coeff"]["k2_term_mv"],
        "ota2_at_3_units": float(params.ota2(3.0)) / 3.0,
        "clamp_at_4_units": float(params.clamp(4.0)), "limiter_at_8_units": float(params.limiter(8.0)),
        "floor_white_pa": 1e12 * np.sqrt(params.floor_noise.white),
        "floor_flicker_pa": 1e12 * np.sqrt(params.floor_noise.flicker),
        "dac_white_pa": 1e12 * np.sqrt(params.dac_noise.white),
        "dac_flicker_pa": 1e12 * np.sqrt(params.dac_noise.flicker),
    }
    for name, value in used.items():
        print(f"{name} = {value:.6g}")

    # peak SNDR over the amplitude sweep
    print("model: amplitude sweep", flush=True)
    start = time.monotonic()
    try:
        sndr, peak_bits = sndr_sweep(params)
        print(f"model: the sweep took {time.monotonic() - start:.0f} s", flush=True)
        start = time.monotonic()
        loss, quiet_db, burst_db = burst_loss(params)
        print(f"model: the bursts took {time.monotonic() - start:.0f} s", flush=True)
    except measure.MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for dbfs, value in zip(SWEEP_DBFS, sndr):
        print(f"model: {dbfs:6.1f} dBFS  SNDR {value:6.2f} dB")
    peak = int(np.argmax(sndr))
    write_spectrum(folder / "spectrum.dat", peak_bits, SWEEP_DBFS[peak], sndr[peak])
    print(f"sndr_peak_db = {sndr[peak]:.4f}")
    print(f"peak_dbfs = {SWEEP_DBFS[peak]}")

    # bursts at three times full scale
    print(f"burst_quiet_db = {quiet_db:.4f}")
    print(f"burst_bursty_db = {burst_db:.4f}")
    print(f"burst_loss_db = {loss:.4f}")

    # agreement with the transistors at a quarter of full scale
    density = model_density(params)
    print(f"model_density = {density:.4f}")
    print(f"transistor_density = {transistor_density:.4f}")
    print(f"density_delta = {abs(density - transistor_density):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
