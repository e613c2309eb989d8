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
    write_wave(folder / f"step{run}.dat", [time, level, vgp, vgn, v2p, v2n, vmid])


def step_record(landing, stuck, first_cycle=6):
    idle = steady(0.5, 60, state=(0.05, 0.2 if landing else -0.2))[:20]
    return idle, first_cycle + 20


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_post_step_takes_the_worse_run_in_either_order(tmp_path, order):
    first = 7.25 * PERIOD
    timing = {"first_sample_s": first, "first_cycle": 6, "final_density": 0.75}
    holds = {0: 0.012, 1: 0.019}
    stucks = {0: 4, 1: 9}
    common = {0: 0.12, 1: -0.05}
    peaks = {0: 1.1, 1: 0.7}
    total = 140
    for run, landing in enumerate(order):
        bits = np.zeros(total, dtype=np.int8)
        bits[:20] = steady(0.5, 20, state=(0.05, 0.2))
        step_index = 20 + run
        bits[step_index] = landing
        bits[step_index + 1:step_index + 21] = 1
        down = step_index + 21
        bits[down:down + stucks[landing]] = 1
        bits[down + stucks[landing]:] = steady(0.75, total, state=(-0.5, -1.0))[:total - down - stucks[landing]]
        bits[down + stucks[landing]] = 0
        step_s = first + step_index * PERIOD - 0.25 * PERIOD
        write_step_run(tmp_path, run, bits, first, step_s, holds[landing], common[landing], peaks[landing])
        timing[f"step_cycle{run}"] = 6 + step_index
        timing[f"step_s{run}"] = step_s
        timing[f"down_cycle{run}"] = 6 + down
    timing["cycles"] = total
    (tmp_path / "cycles.txt").write_text("".join(f"{k} {v}\n" for k, v in timing.items()))

    figures = bs.post_step(tmp_path, 1.8)
    assert figures["hold_mv"] == pytest.approx(19.0, abs=0.01)
    assert figures["v2_cm_mv"] == pytest.approx(120.0, abs=0.01)
    assert figures["v2_peak_mv"] == pytest.approx(1100.0, abs=0.01)
    assert figures["stuck_cycles"] == 9
    assert figures["recovery_cycles"] >= 9


def test_post_step_needs_both_landings(tmp_path):
    first = 7.25 * PERIOD
    timing = {"first_sample_s": first, "first_cycle": 6, "final_density": 0.75, "cycles": 100}
    for run in (0, 1):
        bits = np.ones(100, dtype=np.int8)
        write_step_run(tmp_path, run, bits, first, first, 0.01)
        timing[f"step_cycle{run}"] = 26
        timing[f"step_s{run}"] = first
        timing[f"down_cycle{run}"] = 40
    (tmp_path / "cycles.txt").write_text("".join(f"{k} {v}\n" for k, v in timing.items()))
    with pytest.raises(MeasureError):
        bs.post_step(tmp_path, 1.8)


def test_settle_time():
    time = np.arange(10.0)
    good = np.array([0, 1, 0, 0, 1, 1, 1, 1, 1, 1], dtype=bool)
    assert bs.settle_time(time, [good]) == 4.0
    assert bs.settle_time(time, [good, time > 6]) == 7.0
    with pytest.raises(MeasureError):
        bs.settle_time(time, [~good])
