"""Tests of the bitstream measurements"""

import numpy as np
import pytest

from model.strix_model import modulate
from strixlib import bitstream as bs
from strixlib.bitstream import MeasureError

PERIOD = bs.PERIOD


def steady(density, cycles, state=(0.1, 0.3)):
    return modulate(np.full(cycles, 2 * density - 1), state=state)


def write_wave(path, columns):
    """wrdata layout: a (time, value) pair for each vector."""
    time = columns[0]
    table = np.column_stack([x for column in columns[1:] for x in (time, column)])
    np.savetxt(path, table)


def bit_wave(bits, first, high=1.8):
    """A retimed bit waveform whose level at first + n T is bits[n]."""
    time = np.arange(-1, len(bits) + 1) * PERIOD + first - 0.25 * PERIOD
    levels = np.concatenate([[0], bits, [0]]) * high
    fine = np.linspace(time[0], time[-1], 40 * len(time))
    return fine, levels[np.clip(np.searchsorted(time, fine, side="right") - 1, 0, len(levels) - 1)]


def test_ideal_density_quarter_scale():
    assert bs.ideal_density(1.0) == pytest.approx(0.625)
    assert bs.ideal_density(-4.0) == pytest.approx(0.0)
    assert bs.ideal_density(2.0) == pytest.approx(0.75)


def test_density_error_known_answer():
    bits = np.array([1, 1, 1, 1, 1, 0, 0, 0] * 25)
    assert bs.density_error(bits, 1.0) == pytest.approx(0.0)
    assert bs.density_error(bits, 2.0) == pytest.approx(0.125)
    assert bs.density_error(1 - bits, 1.0) == pytest.approx(0.25)


def test_stuck_cycles():
    assert bs.stuck_cycles([1, 1, 1, 0, 1]) == 3
    assert bs.stuck_cycles([0, 1]) == 1
    assert bs.stuck_cycles([1] * 10) == 10
    with pytest.raises(MeasureError):
        bs.stuck_cycles([])


def test_steady_pattern_covers_the_ideal_loop():
    allowance, run = bs.steady_pattern(density=0.75)
    assert 1.5 <= allowance <= 3.0
    assert 3 <= run <= 8
    for state in [(0.1, 0.3), (-0.7, 1.2), (0.4, -1.9)]:
        bits = steady(0.75, 300, state)[50:]
        assert bs.recovery_cycles(bits, 0.75, allowance, run) == 0


def test_fixed_allowance_of_one_rejects_a_correct_stream():
    bits = steady(0.75, 300)[50:]
    assert bs.recovery_cycles(bits, 0.75, 1.0) > 100


def test_recovery_sees_twenty_six_stuck_ones():
    allowance, run = bs.steady_pattern(density=0.75)
    bits = np.concatenate([np.ones(26, dtype=np.int8), steady(0.75, 300)[50:]])
    assert bs.recovery_cycles(bits, 0.75, allowance, run) >= 26


def test_recovery_sees_a_wrong_density():
    allowance, run = bs.steady_pattern(density=0.75)
    bits = steady(0.25, 300)[50:]
    assert bs.recovery_cycles(bits, 0.75, allowance, run) == len(bits)


def test_longest_run():
    assert bs.longest_run([0, 1, 1, 1, 0, 0]) == 3
    assert bs.longest_run([1, 1]) == 2


def test_recovery_needs_a_window():
    with pytest.raises(MeasureError):
        bs.recovery_cycles([1, 0, 1], 0.5, 2.0)


def test_sample_bits_reads_each_cycle():
    bits = np.array([1, 0, 0, 1, 1, 1, 0, 1], dtype=np.int8)
    time, level = bit_wave(bits, 5e-6)
    assert list(bs.sample_bits(time, level, 5e-6, len(bits), 0.9)) == list(bits)

    # half a period late reads the next bit
    shifted = bs.sample_bits(time, level, 5e-6 + PERIOD, len(bits) - 1, 0.9)
    assert list(shifted) == list(bits[1:])


def test_sample_bits_refuses_a_short_or_mid_level_record():
    time = np.linspace(0, 10e-6, 100)
    with pytest.raises(MeasureError):
        bs.sample_bits(time, np.full(100, 1.8), 5e-6, 20, 0.9)
    with pytest.raises(MeasureError):
        bs.sample_bits(time, np.full(100, 0.9), 1e-6, 3, 0.9)


def test_read_wrdata_fails_on_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        bs.read_wrdata(tmp_path / "none.dat", ["bs"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 0 0 1\n1e-9 x 1e-9 1\n")
    with pytest.raises(MeasureError):
        bs.read_wrdata(garbled, ["bs", "v1p"])
    short = tmp_path / "short.dat"
    short.write_text("0 0\n1e-9 1\n")
    with pytest.raises(MeasureError):
        bs.read_wrdata(short, ["bs", "v1p"])


def write_step_run(folder, run, bits, first, step_s, hold, v2_cm=0.0, v2_peak=0.5):
    time, level = bit_wave(bits, first)
    vgp = np.full_like(time, 0.9)
    vgn = vgp.copy()
    vgp[np.argmin(np.abs(time - step_s - 1e-7))] += hold

    # the second state opens to v2_peak with its common mode raised by v2_cm, after the step
    vmid = np.full_like(time, 0.9)
    after = time >= step_s
    v2p = vmid + np.where(after, v2_cm + v2_peak / 2, 0.0)
    v2n = vmid + np.where(after, v2_cm - v2_peak / 2, 0.0)
    before = np.argmin(np.abs(time - step_s + 1e-7))
    v2p[before] += 2.0
    v1p = vmid + 0.3
    v1n = vmid - 0.3
    write_wave(folder / f"step{run}.dat", [time, level, vgp, vgn, v2p, v2n, vmid, v1p, v1n])


def step_record(landing, stuck, first_cycle=6):
    idle = steady(0.5, 60, state=(0.05, 0.2 if landing else -0.2))[:20]
    return idle, first_cycle + 20


def write_step_record(folder, cases, total=140):
    """Step runs, one for each (polarity, landing, hold, stuck, v2_cm, v2_peak) in cases."""
    first = 7.25 * PERIOD
    timing = {"first_sample_s": first, "first_cycle": 6, "cycles": total, "runs": len(cases)}
    for run, (polarity, landing, hold, stuck, v2_cm, v2_peak) in enumerate(cases):
        final = 0.75 if polarity > 0 else 0.25
        high = 1 if polarity > 0 else 0
        bits = np.zeros(total, dtype=np.int8)
        bits[:20] = steady(0.5, 20, state=(0.05, 0.2))
        step_index = 20 + run
        bits[step_index] = landing
        bits[step_index + 1:step_index + 21] = high
        down = step_index + 21
        bits[down:down + stuck] = high
        state = (-0.5, -1.0) if polarity > 0 else (0.5, 1.0)
        bits[down + stuck:] = steady(final, total, state=state)[:total - down - stuck]
        bits[down + stuck] = 1 - high
        step_s = first + step_index * PERIOD - 0.25 * PERIOD
        write_step_run(folder, run, bits, first, step_s, hold, v2_cm, v2_peak)
        timing[f"step_cycle{run}"] = 6 + step_index
        timing[f"step_s{run}"] = step_s
        timing[f"down_cycle{run}"] = 6 + down
        timing[f"polarity{run}"] = polarity
        timing[f"final_density{run}"] = final
    (folder / "cycles.txt").write_text("".join(f"{k} {v}\n" for k, v in timing.items()))


STEP_CASES = [
    (1, 0, 0.012, 4, 0.12, 1.1),
    (1, 1, 0.019, 9, -0.05, 0.7),
    (-1, 1, 0.015, 11, 0.03, 0.9),
    (-1, 0, 0.008, 3, 0.02, 0.6),
]


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_post_step_takes_the_worse_run_in_either_order(tmp_path, order):
    write_step_record(tmp_path, [STEP_CASES[index] for index in order])
    figures = bs.post_step(tmp_path, 1.8)
    assert figures["hold_mv"] == pytest.approx(19.0, abs=0.01)
    assert figures["hold_up_mv"] == pytest.approx(19.0, abs=0.01)
    assert figures["hold_down_mv"] == pytest.approx(15.0, abs=0.01)
    assert figures["v2_cm_mv"] == pytest.approx(120.0, abs=0.01)
    assert figures["v2_peak_mv"] == pytest.approx(1100.0, abs=0.01)
    assert figures["stuck_cycles"] == 11
    assert figures["recovery_down_cycles"] >= 11
    assert figures["recovery_cycles"] == max(figures["recovery_up_cycles"], figures["recovery_down_cycles"])
    assert figures["recovery_up_cycles"] >= 9


def test_post_step_refuses_the_record_without_the_first_state(tmp_path):
    first = 7.25 * PERIOD
    timing = {"first_sample_s": first, "first_cycle": 6, "cycles": 100, "runs": 4}
    for run in range(4):
        bits = steady(0.75, 100)
        time, level = bit_wave(bits, first)
        flat = np.full_like(time, 0.9)
        write_wave(tmp_path / f"step{run}.dat", [time, level, flat, flat, flat, flat, flat])
        timing[f"step_cycle{run}"] = 26
        timing[f"step_s{run}"] = first
        timing[f"down_cycle{run}"] = 40
        timing[f"polarity{run}"] = 1 if run < 2 else -1
        timing[f"final_density{run}"] = 0.75 if run < 2 else 0.25
    (tmp_path / "cycles.txt").write_text("".join(f"{k} {v}\n" for k, v in timing.items()))
    with pytest.raises(MeasureError):
        bs.post_step(tmp_path, 1.8)


def test_post_step_needs_both_landings_of_each_polarity(tmp_path):
    cases = list(STEP_CASES)
    cases[3] = (-1, 1, 0.008, 3, 0.02, 0.6)
    write_step_record(tmp_path, cases)
    with pytest.raises(MeasureError):
        bs.post_step(tmp_path, 1.8)


def test_post_step_needs_both_polarities(tmp_path):
    write_step_record(tmp_path, STEP_CASES[:2])
    with pytest.raises(MeasureError):
        bs.post_step(tmp_path, 1.8)


def test_settle_time():
    time = np.arange(10.0)
    good = np.array([0, 1, 0, 0, 1, 1, 1, 1, 1, 1], dtype=bool)
    assert bs.settle_time(time, [good]) == 4.0
    assert bs.settle_time(time, [good, time > 6]) == 7.0
    with pytest.raises(MeasureError):
        bs.settle_time(time, [~good])


# waveform measurements

def pwl(time, points):
    """Piecewise-linear waveform through (instant, value) points."""
    instants, values = zip(*points)
    return np.interp(time, instants, values)


def grid(stop, *instants):
    """A uniform time grid that also holds every breakpoint."""
    return np.union1d(np.linspace(0, stop, 4001), np.array(instants, dtype=float))


def test_peak_difference_in_its_window():
    time = grid(10e-6)
    first = pwl(time, [(0, 0.9), (2e-6, 0.9), (2.5e-6, 0.93), (3e-6, 0.9), (6e-6, 0.9), (6.5e-6, 0.85), (7e-6, 0.9)])
    second = np.full_like(time, 0.9)
    assert bs.peak_difference(time, first, second, 0, 10e-6) == pytest.approx(0.05)
    assert bs.peak_difference(time, first, second, 0, 5e-6) == pytest.approx(0.03)
    assert bs.peak_difference(time, second, first, 5e-6, 10e-6) == pytest.approx(0.05)
    assert bs.peak_difference(time, first, 0.88, 0, 5e-6) == pytest.approx(0.05)


def test_window_outside_the_record_fails():
    time = grid(10e-6)
    flat = np.zeros_like(time)
    with pytest.raises(MeasureError):
        bs.peak_difference(time, flat, flat, 5e-6, 11e-6)
    with pytest.raises(MeasureError):
        bs.mean_over(time, flat, -1e-6, 5e-6)
    with pytest.raises(MeasureError):
        bs.crossings(time, flat, 0.9, 6e-6, 6e-6)


def test_mean_over_weights_by_time():
    # a quarter-duty square wave on an uneven grid
    time = np.sort(np.concatenate([grid(8e-6), np.linspace(0, 1e-6, 500)]))
    period = 2e-6
    edges = [(k * period + offset, value) for k in range(4) for offset, value in
             [(0, 1.0), (0.5e-6 - 1e-12, 1.0), (0.5e-6, 0.0), (period - 1e-12, 0.0)]]
    square = pwl(time, edges)
    assert bs.mean_over(time, square, 0, 8e-6 - 1e-12) == pytest.approx(0.25, abs=1e-3)
    assert bs.mean_over(time, -40e-6 * square, 0, 8e-6 - 1e-12) == pytest.approx(-10e-6, rel=1e-3)

    # a ramp averages to its midpoint
    assert bs.mean_over(time, 3 * time / 8e-6, 2e-6, 6e-6) == pytest.approx(1.5)


def test_crossings_times_and_directions():
    time = grid(10e-6, 2e-6, 2.001e-6, 5e-6, 5.002e-6)
    level = pwl(time, [(0, 0), (2e-6, 0), (2.001e-6, 1.8), (5e-6, 1.8), (5.002e-6, 0), (10e-6, 0)])
    instants, directions = bs.crossings(time, level, 0.9, 0, 10e-6)
    assert instants == pytest.approx([2.0005e-6, 5.001e-6], abs=1e-13)
    assert list(directions) == [1, -1]
    instants, directions = bs.crossings(time, 1.8 - level, 0.9, 3e-6, 10e-6)
    assert instants == pytest.approx([5.001e-6], abs=1e-13)
    assert list(directions) == [1]
    assert bs.crossings(time, level, 0.9, 2.5e-6, 4.5e-6)[0].size == 0


# clock stop

STOP_LENGTH = 20


def write_stop_run(folder, run, stop_cycle, high, held, stuck, hold, v1_peak, common=0.02, kick=0.01, glitch=False,
                   cycles=100):
    """A run stopped after stop_cycle, with stuck ones after the restart and a known hold."""
    first_cycle = 6
    first = (first_cycle + 1.25) * PERIOD
    restart_cycle = stop_cycle + STOP_LENGTH + 1
    total = restart_cycle + cycles + 2 - first_cycle
    bits = np.zeros(total, dtype=np.int8)
    before = stop_cycle - first_cycle
    bits[:before] = steady(0.75, before, state=(0.1, 0.3))
    bits[before:restart_cycle - first_cycle] = held
    after = restart_cycle - first_cycle
    bits[after:after + stuck] = 1
    bits[after + stuck] = 0
    bits[after + stuck + 1:] = steady(0.75, total, state=(-0.5, -1.0))[:total - after - stuck - 1]
    stop_s = (stop_cycle + (0.0 if high else 0.5)) * PERIOD
    restart_s = (stop_cycle + STOP_LENGTH + (0.5 if high else 1.0)) * PERIOD
    fine, steps = bit_wave(bits, first)
    time = np.union1d(fine, [stop_s, restart_s])
    level = np.interp(time, fine, steps)

    # q leads bs by half a period and holds the stopped cycle's decision
    q = np.interp(time + 0.5 * PERIOD, time, level)
    stopped = (time > stop_s) & (time <= restart_s)
    q[stopped] = 1.8 * held
    level[stopped] = np.interp(stop_s, time, level)
    if glitch:
        middle = np.argmin(np.abs(time - (stop_s + restart_s) / 2))
        q[middle] = 1.8 * (1 - held)

    # the first state ramps to v1_peak while stopped; the inputs part by hold after the stop
    v1 = pwl(time, [(0, 0.1), (stop_s, 0.1), (restart_s, v1_peak), (restart_s + 3 * PERIOD, 0.1), (time[-1], 0.1)])
    vgp = np.full_like(time, 0.9)
    vgp[np.argmin(np.abs(time - restart_s - 2 * PERIOD))] += hold
    vgn = np.full_like(time, 0.9)

    # the inputs' common mode sits 3 mV low while converting and falls by common after the restart; vmid rises by kick
    shift = np.full_like(time, -0.003)
    shift[np.argmin(np.abs(time - restart_s - PERIOD))] = -common
    vmid = np.full_like(time, 0.9)
    vmid[np.argmin(np.abs(time - restart_s - 3 * PERIOD))] += kick
    write_wave(folder / f"stop{run}.dat", [time, level, q, vgp + shift, vgn + shift, 0.9 + v1 / 2, 0.9 - v1 / 2, vmid])
    timing = {
        f"stop_cycle{run}": stop_cycle,
        f"stop_high{run}": int(high),
        f"stop_s{run}": stop_s,
        f"restart_s{run}": restart_s,
        f"restart_cycle{run}": restart_cycle,
    }
    return timing, bits[after:after + cycles]


def write_stop_timing(folder, runs):
    timing = {"first_sample_s": 7.25 * PERIOD, "first_cycle": 6, "cycles": 100, "final_density": 0.75}
    for entry in runs:
        timing.update(entry)
    (folder / "cycles.txt").write_text("".join(f"{k} {v}\n" for k, v in timing.items()))


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_post_clock_stop_names_each_run_and_takes_the_worst(tmp_path, order):
    holds = [0.004, 0.009, 0.016]
    stucks = [2, 11, 7]
    peaks = [0.35, -0.6, 0.8]
    commons = [0.03, 0.012, 0.021]
    kicks = [0.005, 0.044, 0.017]
    cases = [(26, False, 1), (25, False, 0), (25, True, 0)]
    entries = []
    tails = {}
    for run, case in enumerate(cases):
        index = order[run]
        stop_cycle, high, held = case
        entry, tail = write_stop_run(tmp_path, run, stop_cycle, high, held, stucks[index], holds[index], peaks[index],
                                     commons[index], kicks[index])
        entries.append(entry)
        tails[f"{'high' if high else 'low'}{held}"] = (tail, index)
    write_stop_timing(tmp_path, entries)

    figures = bs.post_clock_stop(tmp_path, 1.8)
    allowance, run = bs.steady_pattern(density=0.75)
    assert figures["hold_mv"] == pytest.approx(16.0, abs=0.01)
    assert figures["stuck_cycles"] == 11
    assert figures["v1_converting_mv"] == pytest.approx(100.0, abs=0.5)
    assert figures["common_mv"] == pytest.approx(30.0, abs=0.01)
    assert figures["common_before_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["vmid_mv"] == pytest.approx(44.0, abs=0.01)
    for name, (tail, index) in tails.items():
        assert figures[f"{name}_hold_mv"] == pytest.approx(1e3 * holds[index], abs=0.01)
        assert figures[f"{name}_common_mv"] == pytest.approx(1e3 * commons[index], abs=0.01)
        assert figures[f"{name}_vmid_mv"] == pytest.approx(1e3 * kicks[index], abs=0.01)
        assert figures[f"{name}_v1_peak_mv"] == pytest.approx(1e3 * abs(peaks[index]), abs=0.5)
        assert figures[f"{name}_v1_end_mv"] == pytest.approx(1e3 * peaks[index], abs=0.5)
        assert figures[f"{name}_stuck_cycles"] == stucks[index]
        assert figures[f"{name}_recovery_cycles"] == bs.recovery_cycles(tail, 0.75, allowance, run)
        assert figures[f"{name}_q_changes"] == 0
        assert figures[f"{name}_bs_changes"] == 0
    assert figures["recovery_cycles"] == max(figures[f"{name}_recovery_cycles"] for name in tails)


def test_post_clock_stop_counts_a_glitch_on_the_held_bit(tmp_path):
    entries = [
        write_stop_run(tmp_path, 0, 26, False, 1, 3, 0.01, 0.4)[0],
        write_stop_run(tmp_path, 1, 25, False, 0, 3, 0.01, 0.4, glitch=True)[0],
        write_stop_run(tmp_path, 2, 25, True, 0, 3, 0.01, 0.4)[0],
    ]
    write_stop_timing(tmp_path, entries)
    figures = bs.post_clock_stop(tmp_path, 1.8)
    assert figures["low0_q_changes"] == 2
    assert figures["low1_q_changes"] == 0


def test_post_clock_stop_needs_both_held_bits(tmp_path):
    entries = [
        write_stop_run(tmp_path, 0, 26, False, 1, 3, 0.01, 0.4)[0],
        write_stop_run(tmp_path, 1, 25, False, 1, 3, 0.01, 0.4)[0],
        write_stop_run(tmp_path, 2, 25, True, 0, 3, 0.01, 0.4)[0],
    ]
    write_stop_timing(tmp_path, entries)
    with pytest.raises(MeasureError):
        bs.post_clock_stop(tmp_path, 1.8)


def test_post_clock_stop_fails_on_a_missing_run_or_key(tmp_path):
    entries = [
        write_stop_run(tmp_path, 0, 26, False, 1, 3, 0.01, 0.4)[0],
        write_stop_run(tmp_path, 1, 25, False, 0, 3, 0.01, 0.4)[0],
    ]
    write_stop_timing(tmp_path, entries)
    with pytest.raises(MeasureError):
        bs.post_clock_stop(tmp_path, 1.8)
    write_stop_run(tmp_path, 2, 25, True, 0, 3, 0.01, 0.4)
    with pytest.raises(KeyError):
        bs.post_clock_stop(tmp_path, 1.8)


# reset pulse

def write_reset_record(folder, pulses=1, assert_delay=3e-9, release_cycle=29, stuck=4):
    first_cycle = 6
    first = (first_cycle + 1.25) * PERIOD
    cycles = 100
    total = release_cycle + cycles + 2 - first_cycle
    fall = 26.25 * PERIOD
    rise = fall + PERIOD
    assert_s = fall + 0.5e-9 + assert_delay
    release_s = release_cycle * PERIOD + 1e-9
    rst_n_points = [(0, 1.8)]
    for index in range(pulses):
        start = fall + 40 * index * PERIOD
        rst_n_points += [(start, 1.8), (start + 1e-9, 0.0), (start + PERIOD, 0.0), (start + PERIOD + 1e-9, 1.8)]
    breakpoints = [point[0] for point in rst_n_points] + [assert_s - 0.5e-9, assert_s + 0.5e-9,
                                                        release_s - 0.5e-9, release_s + 0.5e-9, release_s + 50e-9]
    stop = (total + first_cycle + 1) * PERIOD
    time = np.union1d(grid(stop, *breakpoints), np.linspace(0, stop, 40 * total))

    # bits: steady before, 0 from rst_n low until the release, then stuck ones and steady again
    bits = np.zeros(total, dtype=np.int8)
    bits[:19] = steady(0.75, 19, state=(0.1, 0.3))
    after = release_cycle - first_cycle
    bits[after:after + stuck] = 1
    bits[after + stuck + 1:] = steady(0.75, total, state=(-0.5, -1.0))[:total - after - stuck - 1]
    level = np.interp(time, *bit_wave(bits, first))
    rst_n = pwl(time, rst_n_points + [(stop, 1.8)])
    rst = pwl(time, [(0, 0), (assert_s - 0.5e-9, 0), (assert_s + 0.5e-9, 1.8),
                     (release_s - 0.5e-9, 1.8), (release_s + 0.5e-9, 0), (stop, 0)])

    # states decay to 2 mV and 5 mV in reset; the inputs part by 11 mV in the pulse and 4 mV before
    decay = np.exp(-np.clip(time - assert_s, 0, None) / 100e-9)
    v1 = 0.002 + 0.398 * decay
    v2 = 0.005 + 0.5 * decay
    vgp = np.full_like(time, 0.9)
    vgp[np.argmin(np.abs(time - 15 * PERIOD))] += 0.004
    vgp[np.argmin(np.abs(time - assert_s - 50e-9))] += 0.011
    vgn = np.full_like(time, 0.9)

    # their common mode dips 30 mV at the release and rises 6 mV before the pulse; vmid jumps 40 mV in the pulse
    common = pwl(time, [(0, 0), (release_s, 0), (release_s + 50e-9, -0.03), (release_s + 300e-9, 0), (stop, 0)])
    common[np.argmin(np.abs(time - 12 * PERIOD))] = 0.006
    vmid = np.full_like(time, 0.9)
    vmid[np.argmin(np.abs(time - assert_s - 20e-9))] += 0.04
    columns = [level, rst_n, rst, vgp + common, vgn + common, 0.9 + v1 / 2, 0.9 - v1 / 2, 0.9 + v2, np.full_like(time, 0.9),
               vmid]
    write_wave(folder / "reset.dat", [time] + columns)
    timing = {"first_sample_s": first, "first_cycle": first_cycle, "cycles": cycles, "final_density": 0.75}
    (folder / "cycles.txt").write_text("".join(f"{k} {v}\n" for k, v in timing.items()))
    return bits[after:after + cycles], (release_s - assert_s) / PERIOD


def test_post_reset_pulse_known_record(tmp_path):
    tail, held = write_reset_record(tmp_path)
    figures = bs.post_reset_pulse(tmp_path, 1.8)
    allowance, run = bs.steady_pattern(density=0.75)
    assert figures["assert_ns"] == pytest.approx(3.0, abs=0.01)
    assert figures["release_cycle"] == 29
    assert figures["release_edges"] == 2
    assert figures["reset_cycles"] == pytest.approx(held, abs=1e-3)
    assert figures["v1_reset_mv"] == pytest.approx(2.0, abs=0.05)
    assert figures["v2_reset_mv"] == pytest.approx(5.0, abs=0.05)
    assert figures["bs_in_reset"] == 0
    assert figures["hold_mv"] == pytest.approx(11.0, abs=0.01)
    assert figures["hold_before_mv"] == pytest.approx(4.0, abs=0.01)
    assert figures["common_mv"] == pytest.approx(30.0, abs=0.01)
    assert figures["common_before_mv"] == pytest.approx(6.0, abs=0.01)
    assert figures["vmid_mv"] == pytest.approx(40.0, abs=0.01)
    assert figures["stuck_cycles"] == 4
    assert figures["recovery_cycles"] == bs.recovery_cycles(tail, 0.75, allowance, run)


def test_post_reset_pulse_counts_edges_to_a_late_release(tmp_path):
    write_reset_record(tmp_path, release_cycle=31)
    figures = bs.post_reset_pulse(tmp_path, 1.8)
    assert figures["release_edges"] == 4
    assert figures["release_cycle"] == 31


def test_post_reset_pulse_refuses_two_pulses_or_no_record(tmp_path):
    with pytest.raises(MeasureError):
        bs.post_reset_pulse(tmp_path, 1.8)
    write_reset_record(tmp_path, pulses=2)
    with pytest.raises(MeasureError):
        bs.post_reset_pulse(tmp_path, 1.8)


def test_post_reset_pulse_refuses_a_reset_that_leads_rst_n(tmp_path):
    write_reset_record(tmp_path, assert_delay=-20e-9)
    with pytest.raises(MeasureError):
        bs.post_reset_pulse(tmp_path, 1.8)


# reference absent

def write_iref_record(folder, open_ones=1, stuck=12, arrive_cycle=41, garble=False):
    first_cycle = 6
    first = (first_cycle + 1.25) * PERIOD
    cycles = 100
    arrive = (arrive_cycle - 1) * PERIOD + 20e-9
    total = arrive_cycle + cycles + 2 - first_cycle
    stop = (total + first_cycle + 1) * PERIOD
    time = np.union1d(grid(stop, arrive, arrive + 100e-9), np.linspace(0, stop, 40 * total))

    bits = np.full(total, open_ones, dtype=np.int8)
    after = arrive_cycle - first_cycle
    bits[after:after + stuck] = 1
    bits[after + stuck] = 0
    bits[after + stuck + 1:] = steady(0.75, total, state=(-0.5, -1.0))[:total - after - stuck - 1]
    level = np.interp(time, *bit_wave(bits, first))

    def switch(before, later):
        return pwl(time, [(0, before), (arrive, before), (arrive + 100e-9, later), (stop, later)])

    # the inputs' common mode sits 50 mV high while open; they part by 8 mV then and 12 mV after; vmid dips once
    vmid = np.full_like(time, 0.9)
    vmid[np.argmin(np.abs(time - 30 * PERIOD))] -= 0.015
    vgp = switch(0.95, 0.9)
    vgn = vgp.copy()
    vgp[np.argmin(np.abs(time - 20 * PERIOD))] += 0.008
    vgp[np.argmin(np.abs(time - arrive - 5 * PERIOD))] += 0.012
    v1 = switch(0.6, 0.1)
    idd = switch(-30e-6, -41e-6)
    columns = [time, level, switch(0.2, 0.8), vgp, vgn, 0.9 + v1 / 2, 0.9 - v1 / 2, vmid, np.full_like(time, 0.6), idd]
    if garble:
        columns = columns[:-1]
    write_wave(folder / "iref.dat", columns)
    timing = {"first_sample_s": first, "first_cycle": first_cycle, "cycles": cycles, "final_density": 0.75,
              "arrive_s": arrive, "arrive_cycle": arrive_cycle}
    (folder / "cycles.txt").write_text("".join(f"{k} {v}\n" for k, v in timing.items()))
    return bits[after:after + cycles]


def test_post_iref_absent_known_record(tmp_path):
    tail = write_iref_record(tmp_path)
    figures = bs.post_iref_absent(tmp_path, 1.8)
    allowance, run = bs.steady_pattern(density=0.75)
    assert figures["iref_open_mv"] == pytest.approx(200.0, abs=0.01)
    assert figures["iref_mv"] == pytest.approx(800.0, abs=0.01)
    assert figures["nbias_open_mv"] == pytest.approx(600.0, abs=0.01)
    assert figures["idd_open_ua"] == pytest.approx(30.0, abs=0.01)
    assert figures["idd_ua"] == pytest.approx(41.0, abs=0.01)
    assert figures["density_open"] == 1.0
    assert figures["stuck_open_cycles"] == 35
    assert figures["v1_open_mv"] == pytest.approx(600.0, abs=0.01)
    assert figures["hold_open_mv"] == pytest.approx(8.0, abs=0.01)
    assert figures["common_open_mv"] == pytest.approx(54.0, abs=0.01)
    assert figures["hold_mv"] == pytest.approx(12.0, abs=0.01)
    assert figures["common_mv"] == pytest.approx(50.0, abs=0.01)
    assert figures["vmid_open_mv"] == pytest.approx(15.0, abs=0.01)
    assert figures["vmid_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["stuck_cycles"] == 12
    assert figures["recovery_cycles"] == bs.recovery_cycles(tail, 0.75, allowance, run)


def test_post_iref_absent_reads_a_zero_stream(tmp_path):
    write_iref_record(tmp_path, open_ones=0)
    figures = bs.post_iref_absent(tmp_path, 1.8)
    assert figures["density_open"] == 0.0
    assert figures["stuck_open_cycles"] == 35


def test_post_iref_absent_refuses_a_short_or_garbled_record(tmp_path):
    write_iref_record(tmp_path, garble=True)
    with pytest.raises(MeasureError):
        bs.post_iref_absent(tmp_path, 1.8)
    (tmp_path / "iref.dat").unlink()
    with pytest.raises(MeasureError):
        bs.post_iref_absent(tmp_path, 1.8)
