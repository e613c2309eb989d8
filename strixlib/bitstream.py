"""Bitstream measurements

Turns the waveforms that the whole-circuit benches write into bits and
figures: ones density, the virtual ground's hold, stuck and recovery cycles,
and start-up time. Run as a bench's post script:
python3 -m strixlib.bitstream BENCH (reads $SIGNOFF_DIR).
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

PERIOD = 1 / 1.024e6
FULL_SCALE_UA = 4.0
WINDOW_MAX = 64
WINDOW_SLOPE = 0.02


class MeasureError(Exception):
    """A waveform or record that cannot give the figure."""


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as {name: array}, plus 'time'.

    wrdata writes a (time, value) pair for each vector; every pair must
    share its time column.
    """
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} cannot be read: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise MeasureError(f"{path} has {table.shape[1]} columns, expected {2 * len(names)}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds values that are not numbers")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    columns = {"time": time}
    for index, name in enumerate(names):
        columns[name] = table[:, 2 * index + 1]
    return columns


def sample_bits(time, value, first, count, threshold, period=PERIOD):
    """Logic level of value at first + n * period for n in range(count)."""
    instants = first + period * np.arange(count)
    if count <= 0:
        raise MeasureError("no cycles asked for")
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError(f"record {time[0]:.3g} to {time[-1]:.3g} s does not span the cycles asked for")
    levels = np.interp(instants, time, value)
    margin = 0.25 * threshold
    if np.any(np.abs(levels - threshold) < margin):
        raise MeasureError("a sampled bit is neither high nor low")
    return (levels > threshold).astype(np.int8)


def ideal_density(idc_ua, full_scale_ua=FULL_SCALE_UA):
    return (1 + idc_ua / full_scale_ua) / 2


def density_error(bits, idc_ua):
    bits = np.asarray(bits)
    if bits.size == 0:
        raise MeasureError("no bits")
    return abs(bits.mean() - ideal_density(idc_ua))


def stuck_cycles(bits):
    """Length of the run of equal bits that the record starts with."""
    bits = np.asarray(bits)
    if bits.size == 0:
        raise MeasureError("no bits")
    changes = np.nonzero(bits != bits[0])[0]
    return int(changes[0]) if changes.size else int(bits.size)


def worst_window_excess(bits, density, start=0, window_max=WINDOW_MAX, slope=WINDOW_SLOPE):
    """Largest abs(ones - density m) - slope m over windows from start on."""
    counts = np.concatenate([[0], np.cumsum(np.asarray(bits[start:], dtype=float))])
    worst = -math.inf
    for m in range(1, min(window_max, len(counts) - 1) + 1):
        ones = counts[m:] - counts[:-m]
        worst = max(worst, float(np.max(np.abs(ones - density * m) - slope * m)))
    return worst


def longest_run(bits):
    bits = np.asarray(bits)
    edges = np.nonzero(np.diff(bits))[0]
    bounds = np.concatenate([[-1], edges, [bits.size - 1]])
    return int(np.max(np.diff(bounds)))


def recovery_cycles(bits, density, allowance, steady_run=0, window_max=WINDOW_MAX, slope=WINDOW_SLOPE):
    """Cycles after the step down until the density is right again.

    The larger of the stuck run (where it is longer than steady_run, the
    longest run of the steady pattern) and the first n after which every stretch of
    m <= window_max cycles holds abs(ones - density m) <= allowance + slope m.
    Recovery needs one whole window of clean record behind it; otherwise the
    record length is returned.
    """
    bits = np.asarray(bits)
    if bits.size < window_max:
        raise MeasureError(f"{bits.size} cycles after the step are fewer than one window of {window_max}")
    counts = np.concatenate([[0], np.cumsum(bits.astype(float))])
    last_bad = -1
    for m in range(1, window_max + 1):
        ones = counts[m:] - counts[:-m]
        bad = np.nonzero(np.abs(ones - density * m) > allowance + slope * m + 1e-9)[0]
        if bad.size:
            last_bad = max(last_bad, int(bad[-1]))
    stuck = stuck_cycles(bits)
    recovered = max(stuck if stuck > steady_run else 0, last_bad + 1)
    return int(bits.size) if recovered > bits.size - window_max else recovered


def steady_pattern(k1=1.0, k2=1.0, k3=1.5, density=0.75, starts=64, cycles=600, settle=100):
    """Allowance and longest run of the ideal loop's own steady patterns.

    The ideal loop runs from a fixed grid of starting states at this input.
    The allowance is the worst window excess that a correct bitstream shows,
    rounded up to the next quarter; the run is its longest run of equal bits.
    """
    from model.strix_model import modulate

    level = 2 * density - 1
    worst = 0.0
    run = 0
    for index in range(starts):
        x1 = -1 + 2 * ((index * 0.618034) % 1)
        x2 = -2 + 4 * ((index * 0.381966) % 1)
        bits = modulate(np.full(cycles, level), k1=k1, k2=k2, k3=k3, state=(x1, x2))
        worst = max(worst, worst_window_excess(bits, density, start=settle))
        run = max(run, longest_run(bits[settle:]))
    return math.ceil(worst * 4) / 4, run


def _span(time, start, stop):
    """Samples from start to stop, which the record must cover."""
    if stop <= start:
        raise MeasureError(f"empty window {start:.4g} to {stop:.4g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"record {time[0]:.4g} to {time[-1]:.4g} s does not span {start:.4g} to {stop:.4g} s")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples from {start:.4g} to {stop:.4g} s")
    return inside


def peak_difference(time, first, second, start, stop):
    """Largest abs(first - second) from start to stop; second may be a constant."""
    inside = _span(time, start, stop)
    second = np.broadcast_to(second, np.shape(time))
    return float(np.max(np.abs(first[inside] - second[inside])))


def mean_over(time, value, start, stop):
    """Time average of value from start to stop, by the trapezoidal rule."""
    inside = _span(time, start, stop)
    time = time[inside]
    value = value[inside]
    area = np.sum((value[1:] + value[:-1]) / 2 * np.diff(time))
    return float(area / (time[-1] - time[0]))


def crossings(time, value, threshold, start, stop):
    """Times at which value crosses threshold from start to stop, and +1 rising or -1 falling for each."""
    inside = _span(time, start, stop)
    time = time[inside]
    value = value[inside]
    above = value > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    instants = time[index] + fraction * (time[index + 1] - time[index])
    directions = np.where(above[index + 1], 1, -1)
    return instants, directions


def settle_time(time, conditions, hold_from=None):
    """First time after which every condition (a boolean array over time) stays true."""
    ok = np.ones_like(time, dtype=bool)
    for condition in conditions:
        ok &= condition
    if not ok[-1]:
        raise MeasureError("the conditions do not hold at the end of the record")
    failing = np.nonzero(~ok)[0]
    return float(time[0] if failing.size == 0 else time[failing[-1] + 1])


def post_tone(folder, vdd):
    from model.measure import record_sndr_db

    timing = _timing(folder)
    wave = read_wrdata(folder / "tone.dat", ["bs", "v1p", "v1n", "v2p", "v2n"])
    first = timing["first_sample_s"]
    count = int(timing["cycles"])
    bits = sample_bits(wave["time"], wave["bs"], first, count, vdd / 2)
    np.savetxt(folder / "bits.txt", bits, fmt="%d")
    start = first - 0.5 * PERIOD
    span = wave["time"] >= start
    v1 = wave["v1p"][span] - wave["v1n"][span]
    v2 = wave["v2p"][span] - wave["v2n"][span]
    return {
        "sndr_db": record_sndr_db(2.0 * bits - 1.0, int(timing["tone_bin"])),
        "density": float(bits.mean()),
        "v1_peak_mv": 1e3 * float(np.max(np.abs(v1))),
        "v2_peak_mv": 1e3 * float(np.max(np.abs(v2))),
    }


# bench post scripts

def _run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def _vdd():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise MeasureError("SIGNOFF_VDD is not set")
    return float(value)


def _timing(folder):
    """first_cycle and cycles written by the deck as 'name value' lines."""
    path = folder / "cycles.txt"
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    values = {}
    for line in path.read_text().split("\n"):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path}: cannot read {line!r}")
        values[fields[0]] = float(fields[1])
    return values


def post_density(folder, vdd, idc_ua=1.0):
    timing = _timing(folder)
    wave = read_wrdata(folder / "bits.dat", ["bs", "v1p", "v1n"])
    first = timing["first_sample_s"]
    count = int(timing["cycles"])
    bits = sample_bits(wave["time"], wave["bs"], first, count, vdd / 2)
    ones = int(bits.sum())
    error = density_error(bits, idc_ua)
    start = first - 0.5 * PERIOD
    span = wave["time"] >= start
    v1_peak = float(np.max(np.abs(wave["v1p"][span] - wave["v1n"][span])))
    return {"ones": ones, "density": ones / count, "error": error, "v1_peak_mv": 1e3 * v1_peak}


def post_step(folder, vdd):
    timing = _timing(folder)
    first = timing["first_sample_s"]
    count = int(timing["cycles"])
    patterns = {}
    results = []
    for run in range(int(timing["runs"])):
        wave = read_wrdata(folder / f"step{run}.dat", ["bs", "vgp", "vgn", "v2p", "v2n", "vmid", "v1p", "v1n"])
        bits = sample_bits(wave["time"], wave["bs"], first, count, vdd / 2)
        density = timing[f"final_density{run}"]
        if density not in patterns:
            patterns[density] = steady_pattern(density=density)
        allowance, steady_run = patterns[density]

        # the bit latched in the cycle where the step lands
        step_cycle = int(timing[f"step_cycle{run}"])
        landing = int(bits[step_cycle - int(timing["first_cycle"])])
        after = wave["time"] >= timing[f"step_s{run}"]
        hold = float(np.max(np.abs(wave["vgp"][after] - wave["vgn"][after])))

        # the second state's common mode and size while the limiter holds it
        v2_cm = (wave["v2p"][after] + wave["v2n"][after]) / 2 - wave["vmid"][after]
        v2_peak = float(np.max(np.abs(wave["v2p"][after] - wave["v2n"][after])))
        v1_peak = float(np.max(np.abs(wave["v1p"][after] - wave["v1n"][after])))
        down = int(timing[f"down_cycle{run}"]) - int(timing["first_cycle"])
        tail = bits[down:]
        results.append({
            "polarity": "up" if timing[f"polarity{run}"] > 0 else "down",
            "landing": landing,
            "hold_mv": 1e3 * hold,
            "v1_peak_mv": 1e3 * v1_peak,
            "v2_cm_mv": 1e3 * float(np.max(np.abs(v2_cm))),
            "v2_peak_mv": 1e3 * v2_peak,
            "stuck": stuck_cycles(tail),
            "recovery": recovery_cycles(tail, density, allowance, steady_run),
        })

    # both polarities, each landing in a 0-bit and a 1-bit cycle
    figures = {}
    for polarity in ("up", "down"):
        runs = [result for result in results if result["polarity"] == polarity]
        landings = sorted(result["landing"] for result in runs)
        if landings != [0, 1]:
            raise MeasureError(f"the {polarity} steps landed in {landings} cycles; the bench must cover a 0-bit and a 1-bit cycle")
        figures[f"hold_{polarity}_mv"] = max(result["hold_mv"] for result in runs)
        figures[f"recovery_{polarity}_cycles"] = max(result["recovery"] for result in runs)
    if len(results) != 4:
        raise MeasureError(f"{len(results)} step runs; the bench makes two of each polarity")
    figures.update({
        "hold_mv": max(result["hold_mv"] for result in results),
        "v1_peak_mv": max(result["v1_peak_mv"] for result in results),
        "v2_cm_mv": max(result["v2_cm_mv"] for result in results),
        "v2_peak_mv": max(result["v2_peak_mv"] for result in results),
        "stuck_cycles": max(result["stuck"] for result in results),
        "recovery_cycles": max(result["recovery"] for result in results),
        "allowance": max(allowance for allowance, _ in patterns.values()),
    })
    return figures


def post_startup(folder, vdd):
    timing = _timing(folder)
    wave = read_wrdata(folder / "startup.dat", ["bs", "vmid", "v1p", "v1n", "v2p", "v2n", "vgp", "vgn"])
    time = wave["time"]
    tolerance = 0.05
    target = vdd / 2
    conditions = [
        np.abs(wave["vmid"] - target) < tolerance,
        np.abs((wave["v1p"] + wave["v1n"]) / 2 - target) < tolerance,
        np.abs((wave["v2p"] + wave["v2n"]) / 2 - target) < tolerance,
        np.abs((wave["vgp"] + wave["vgn"]) / 2 - target) < tolerance,
    ]
    analog = settle_time(time, conditions)

    # 16-cycle ones counts at +1 uA: 10 expected, within 2
    first = timing["first_sample_s"]
    count = int(timing["cycles"])
    bits = sample_bits(time, wave["bs"], first, count, vdd / 2)
    window = 16
    expected = ideal_density(timing["idc_ua"]) * window
    counts = np.convolve(bits, np.ones(window, dtype=int), mode="valid")
    wrong = np.nonzero(np.abs(counts - expected) > 2)[0]
    if wrong.size and wrong[-1] == counts.size - 1:
        raise MeasureError("the ones count is still wrong at the end of the record")
    digital = first + PERIOD * (0 if wrong.size == 0 else wrong[-1] + window)
    return {"settle_us": 1e6 * (max(analog, digital) - timing["ramp_end_s"])}


def _sample_time(timing, cycle):
    """Instant at which bs holds the decision of this clock cycle."""
    return timing["first_sample_s"] + (cycle - int(timing["first_cycle"])) * PERIOD


def _edge_time(timing, cycle):
    """Start of this cycle's rising clock edge."""
    return _sample_time(timing, cycle) - 1.25 * PERIOD


def _recovery(wave, timing, cycle, vdd, allowance, steady_run):
    """Stuck and recovery cycles of the bits decided from this cycle on."""
    bits = sample_bits(wave["time"], wave["bs"], _sample_time(timing, cycle), int(timing["cycles"]), vdd / 2)
    return stuck_cycles(bits), recovery_cycles(bits, timing["final_density"], allowance, steady_run)


def post_clock_stop(folder, vdd):
    timing = _timing(folder)
    allowance, steady_run = steady_pattern(density=timing["final_density"])
    threshold = vdd / 2
    runs = {}
    for run in (0, 1, 2):
        wave = read_wrdata(folder / f"stop{run}.dat", ["bs", "q", "vgp", "vgn", "v1p", "v1n", "vmid"])
        time = wave["time"]
        middle = (wave["vgp"] + wave["vgn"]) / 2
        stop = timing[f"stop_s{run}"]
        restart = timing[f"restart_s{run}"]

        # the DAC's bit and the bitstream while the clock is stopped
        settled = stop + 0.25 * PERIOD
        held = int(sample_bits(time, wave["q"], (settled + restart) / 2, 1, threshold)[0])
        q_changes = crossings(time, wave["q"], threshold, settled, restart)[0].size
        bs_changes = crossings(time, wave["bs"], threshold, settled, restart)[0].size

        # the first integrator's output and inputs from the stop on
        v1 = wave["v1p"] - wave["v1n"]
        v1_peak = peak_difference(time, wave["v1p"], wave["v1n"], stop, restart)
        v1_end = float(np.interp(restart, time, v1))
        hold = peak_difference(time, wave["vgp"], wave["vgn"], stop, time[-1])
        common = peak_difference(time, middle, vdd / 2, stop, time[-1])
        vmid = peak_difference(time, wave["vmid"], vdd / 2, stop, time[-1])
        stuck, recovery = _recovery(wave, timing, int(timing[f"restart_cycle{run}"]), vdd, allowance, steady_run)

        name = f"{'high' if int(timing[f'stop_high{run}']) else 'low'}{held}"
        if name in runs:
            raise MeasureError(f"two runs stopped {name[:-1]} with a {held} held; the bench must hold both bits")
        runs[name] = {
            "hold_mv": 1e3 * hold,
            "common_mv": 1e3 * common,
            "vmid_mv": 1e3 * vmid,
            "v1_peak_mv": 1e3 * v1_peak,
            "v1_end_mv": 1e3 * v1_end,
            "q_changes": q_changes,
            "bs_changes": bs_changes,
            "stuck_cycles": stuck,
            "recovery_cycles": recovery,
        }
        if run == 0:
            converting = peak_difference(time, wave["v1p"], wave["v1n"], timing["first_sample_s"], stop)
            common_before = peak_difference(time, middle, vdd / 2, timing["first_sample_s"], stop)
    if not {"low0", "low1"} <= set(runs):
        raise MeasureError(f"the clock stopped low in {sorted(runs)}; the bench must hold both bits")
    figures = {
        "hold_mv": max(run["hold_mv"] for run in runs.values()),
        "common_mv": max(run["common_mv"] for run in runs.values()),
        "common_before_mv": 1e3 * common_before,
        "vmid_mv": max(run["vmid_mv"] for run in runs.values()),
        "stuck_cycles": max(run["stuck_cycles"] for run in runs.values()),
        "recovery_cycles": max(run["recovery_cycles"] for run in runs.values()),
        "allowance": allowance,
        "v1_converting_mv": 1e3 * converting,
    }
    for name in sorted(runs):
        for key, value in runs[name].items():
            figures[f"{name}_{key}"] = value
    return figures


def post_reset_pulse(folder, vdd):
    timing = _timing(folder)
    allowance, steady_run = steady_pattern(density=timing["final_density"])
    threshold = vdd / 2
    wave = read_wrdata(folder / "reset.dat", ["bs", "rst_n", "rst", "vgp", "vgn", "v1p", "v1n", "v2p", "v2n", "vmid"])
    time = wave["time"]
    first = timing["first_sample_s"]
    middle = (wave["vgp"] + wave["vgn"]) / 2

    # one pulse on rst_n, and the integrators' reset that it makes
    pin, pin_edges = crossings(time, wave["rst_n"], threshold, first, time[-1])
    if list(pin_edges) != [-1, 1]:
        raise MeasureError(f"rst_n has edges {list(pin_edges)} after the first sample, not one low pulse")
    held, held_edges = crossings(time, wave["rst"], threshold, first, time[-1])
    if list(held_edges) != [1, -1]:
        raise MeasureError(f"the integrators' reset has edges {list(held_edges)}, not one pulse")
    if held[0] < pin[0]:
        raise MeasureError("the integrators' reset rose before rst_n fell")

    # the rising edge that released the integrators, counted from rst_n's rise
    origin = _edge_time(timing, 0)
    release_cycle = int(math.floor((held[1] - origin) / PERIOD))
    release_edges = release_cycle - int(math.ceil((pin[1] - origin) / PERIOD)) + 1

    # the states at the release, and bs while rst_n is low
    settled = held[1] - 0.25 * PERIOD
    v1_reset = peak_difference(time, wave["v1p"], wave["v1n"], settled, held[1])
    v2_reset = peak_difference(time, wave["v2p"], wave["v2n"], settled, held[1])
    bs_in_reset = int(sample_bits(time, wave["bs"], (pin[0] + pin[1]) / 2, 1, threshold)[0])

    stuck, recovery = _recovery(wave, timing, release_cycle, vdd, allowance, steady_run)
    return {
        "hold_mv": 1e3 * peak_difference(time, wave["vgp"], wave["vgn"], pin[0], time[-1]),
        "hold_before_mv": 1e3 * peak_difference(time, wave["vgp"], wave["vgn"], first, pin[0]),
        "common_mv": 1e3 * peak_difference(time, middle, vdd / 2, pin[0], time[-1]),
        "common_before_mv": 1e3 * peak_difference(time, middle, vdd / 2, first, pin[0]),
        "vmid_mv": 1e3 * peak_difference(time, wave["vmid"], vdd / 2, pin[0], time[-1]),
        "assert_ns": 1e9 * (held[0] - pin[0]),
        "release_edges": release_edges,
        "release_cycle": release_cycle,
        "reset_cycles": (held[1] - held[0]) / PERIOD,
        "v1_reset_mv": 1e3 * v1_reset,
        "v2_reset_mv": 1e3 * v2_reset,
        "bs_in_reset": bs_in_reset,
        "stuck_cycles": stuck,
        "recovery_cycles": recovery,
        "allowance": allowance,
    }


def post_iref_absent(folder, vdd):
    timing = _timing(folder)
    allowance, steady_run = steady_pattern(density=timing["final_density"])
    wave = read_wrdata(folder / "iref.dat", ["bs", "iref", "vgp", "vgn", "v1p", "v1n", "vmid", "nbias", "idd"])
    time = wave["time"]
    first = timing["first_sample_s"]
    arrive = timing["arrive_s"]
    arrive_cycle = int(timing["arrive_cycle"])
    end = time[-1]
    last = end - WINDOW_MAX * PERIOD
    middle = (wave["vgp"] + wave["vgn"]) / 2

    # the cycles decided before the reference arrives
    open_count = arrive_cycle - int(timing["first_cycle"])
    open_bits = sample_bits(time, wave["bs"], first, open_count, vdd / 2)

    stuck, recovery = _recovery(wave, timing, arrive_cycle, vdd, allowance, steady_run)
    return {
        "iref_open_mv": 1e3 * mean_over(time, wave["iref"], first, arrive),
        "iref_mv": 1e3 * mean_over(time, wave["iref"], last, end),
        "nbias_open_mv": 1e3 * mean_over(time, wave["nbias"], first, arrive),
        "nbias_mv": 1e3 * mean_over(time, wave["nbias"], last, end),
        "idd_open_ua": -1e6 * mean_over(time, wave["idd"], first, arrive),
        "idd_ua": -1e6 * mean_over(time, wave["idd"], last, end),
        "density_open": float(open_bits.mean()),
        "stuck_open_cycles": stuck_cycles(open_bits[::-1]),
        "v1_open_mv": 1e3 * peak_difference(time, wave["v1p"], wave["v1n"], first, arrive),
        "hold_open_mv": 1e3 * peak_difference(time, wave["vgp"], wave["vgn"], first, arrive),
        "common_open_mv": 1e3 * peak_difference(time, middle, vdd / 2, first, arrive),
        "vmid_open_mv": 1e3 * peak_difference(time, wave["vmid"], vdd / 2, first, arrive),
        "hold_mv": 1e3 * peak_difference(time, wave["vgp"], wave["vgn"], arrive, end),
        "common_mv": 1e3 * peak_difference(time, middle, vdd / 2, arrive, end),
        "vmid_mv": 1e3 * peak_difference(time, wave["vmid"], vdd / 2, arrive, end),
        "stuck_cycles": stuck,
        "recovery_cycles": recovery,
        "allowance": allowance,
    }


BENCHES = {
    "density": post_density,
    "transfer": None,
    "step": post_step,
    "startup": post_startup,
    "clock_stop": post_clock_stop,
    "reset_pulse": post_reset_pulse,
    "iref_absent": post_iref_absent,
    "tone": post_tone,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m strixlib.bitstream {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    try:
        folder = _run_dir()
        vdd = _vdd()
        if bench == "transfer":
            idc = float(os.environ.get("SIGNOFF_IDC_UA", "nan"))
            if math.isnan(idc):
                raise MeasureError("SIGNOFF_IDC_UA is not set")
            figures = post_density(folder, vdd, idc_ua=idc)
        else:
            figures = BENCHES[bench](folder, vdd)
    except (MeasureError, KeyError) as error:
        print(f"{bench}: measurement failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
