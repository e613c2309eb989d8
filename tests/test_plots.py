"""Tests of the datasheet plots' readers"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("plots", ROOT / "scripts" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)
PlotError = plots.PlotError

PERIOD = 1 / 1.024e6
VDD = 1.8


def write_wrdata(path, time, *values):
    columns = []
    for value in values:
        columns += [time, value]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")


def bit_wave(bits, first):
    """A bs waveform that holds bit n around first + n * PERIOD, with 1 ns edges."""
    time, level = [first - 0.6 * PERIOD], [bits[0] * VDD]
    for index, bit in enumerate(bits):
        centre = first + index * PERIOD
        time += [centre - 0.5 * PERIOD + 1e-9, centre + 0.5 * PERIOD]
        level += [bit * VDD, bit * VDD]
    return np.array(time), np.array(level)


# tables and figures

def test_table_reads_columns(tmp_path):
    path = tmp_path / "curve.dat"
    path.write_text("# a comment\n0 1\n1 2\n2 4\n")
    table = plots.read_table(path, 2)
    assert table.shape == (3, 2)
    assert table[2, 1] == 4


def test_table_missing_fails(tmp_path):
    with pytest.raises(PlotError, match="missing"):
        plots.read_table(tmp_path / "none.dat", 2)


def test_table_garbled_fails(tmp_path):
    path = tmp_path / "curve.dat"
    path.write_text("0 1\n1 two\n2 4\n")
    with pytest.raises(PlotError, match="cannot be read"):
        plots.read_table(path, 2)


def test_table_wrong_columns_fails(tmp_path):
    path = tmp_path / "curve.dat"
    path.write_text("0 1 5\n1 2 5\n2 4 5\n")
    with pytest.raises(PlotError, match="3 columns"):
        plots.read_table(path, 2)


def test_table_nan_fails(tmp_path):
    path = tmp_path / "curve.dat"
    path.write_text("0 1\n1 nan\n2 4\n")
    with pytest.raises(PlotError, match="not numbers"):
        plots.read_table(path, 2)


def test_figures_from_log(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Note: gmin\nugf_hz = 6.2193e+05\npm_deg = 7.8709777040e+01\nphase_1k_raw        =  -9.01e+01\n"
                    "vector = junk\n")
    figures = plots.read_figures(path)
    assert figures["pm_deg"] == pytest.approx(78.70977704)
    assert figures["phase_1k_raw"] == pytest.approx(-90.1)
    assert "vector" not in figures


def test_figures_missing_log_fails(tmp_path):
    with pytest.raises(PlotError, match="missing"):
        plots.read_figures(tmp_path / "run.log")


def test_source_from_cells(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench x\n* strix_int1_core, extracted by Magic\n")
    assert plots.netlist_source(tmp_path).startswith("extracted")
    (tmp_path / "cells.spice").write_text("* strix_dac1, extracted by Magic\n* strix_int1_core, extracted by the project\n")
    assert "fingers merged" in plots.netlist_source(tmp_path)
    (tmp_path / "cells.spice").write_text("* The cells of bench x\n* strix_bias\n")
    assert plots.netlist_source(tmp_path) == "schematic"
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(PlotError, match="unknown"):
        plots.netlist_source(tmp_path)


def test_cycles_garbled_fails(tmp_path):
    (tmp_path / "cycles.txt").write_text("step_s0 2.5e-05\ncycles one hundred\n")
    with pytest.raises(PlotError, match="cannot read"):
        plots.read_cycles(tmp_path)


# loop gain

def one_pole_loop(unity, pole, points_per_decade=20):
    frequency = np.logspace(-3, 8, 11 * points_per_decade + 1)
    loop = (unity / (1j * frequency)) / (1 + 1j * frequency / pole)
    return frequency, 20 * np.log10(np.abs(loop)), np.degrees(np.unwrap(np.angle(loop)))


def test_crossover_known_answer():
    # an integrator with a pole at its own unity frequency crosses at sqrt(0.618) of it
    frequency, gain_db, phase_deg = one_pole_loop(1e6, 1e6)
    unity, margin = plots.crossover(frequency, gain_db, phase_deg)
    expected = 1e6 * math.sqrt((math.sqrt(5) - 1) / 2)
    assert unity == pytest.approx(expected, rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(expected / 1e6)), abs=0.3)


def test_crossover_with_far_pole():
    frequency, gain_db, phase_deg = one_pole_loop(1e5, 1e7)
    unity, margin = plots.crossover(frequency, gain_db, phase_deg)
    assert unity == pytest.approx(1e5, rel=0.01)
    assert margin == pytest.approx(89.43, abs=0.1)


def test_no_crossover_fails():
    frequency, gain_db, phase_deg = one_pole_loop(1e6, 1e6)
    with pytest.raises(PlotError, match="never falls"):
        plots.crossover(frequency, gain_db - 300, phase_deg)


def test_loop_gain_file(tmp_path):
    frequency, gain_db, phase_deg = one_pole_loop(1e6, 1e6)
    write_wrdata(tmp_path / "clamp_loop_gain.dat", frequency, gain_db, phase_deg)
    read_frequency, read_gain, read_phase = plots.loop_gain(tmp_path)
    assert np.allclose(read_frequency, frequency)
    assert np.allclose(read_gain, gain_db)
    assert np.allclose(read_phase, phase_deg)


def test_loop_gain_columns_apart_fails(tmp_path):
    frequency, gain_db, phase_deg = one_pole_loop(1e6, 1e6)
    table = np.column_stack([frequency, gain_db, 2 * frequency, phase_deg])
    np.savetxt(tmp_path / "clamp_loop_gain.dat", table)
    with pytest.raises(PlotError, match="different frequencies"):
        plots.loop_gain(tmp_path)


# clamp curve

def clamp_table(sign=-1):
    state = np.linspace(-1.2, 1.2, 241)
    injection = sign * np.sign(state) * 1e-9 * np.expm1(np.abs(state) / 0.08) / np.expm1(0.45 / 0.08)
    return np.column_stack([state, injection])


def test_clamp_curve_restoring(tmp_path):
    np.savetxt(tmp_path / "clamp_curve.dat", clamp_table())
    state, injection = plots.clamp_curve(tmp_path)
    assert np.interp(0.45, state, -injection) == pytest.approx(1e-9, rel=0.05)
    assert injection[-1] < 0 < injection[0]


def test_clamp_curve_pushing_fails(tmp_path):
    np.savetxt(tmp_path / "clamp_curve.dat", clamp_table(sign=1))
    with pytest.raises(PlotError, match="outwards"):
        plots.clamp_curve(tmp_path)


def test_clamp_curve_unsorted_fails(tmp_path):
    np.savetxt(tmp_path / "clamp_curve.dat", clamp_table()[::-1])
    with pytest.raises(PlotError, match="does not rise"):
        plots.clamp_curve(tmp_path)


# model spectrum

def write_spectrum(path, header):
    """A -6 dBFS sine on bin 64 with second-order shaped noise, as power per bin in dBFS."""
    count = 8192
    rng = np.random.default_rng(3)
    white = rng.normal(0, 1e-3, count + 2)
    shaped = white[2:] - 2 * white[1:-1] + white[:-2]
    signal = 10 ** (-6 / 20) * np.sin(2 * np.pi * 64 * np.arange(count) / count) + shaped
    power = np.abs(np.fft.rfft(signal)) ** 2 * 2 / count ** 2
    frequency = np.fft.rfftfreq(count, PERIOD)
    level = 10 * np.log10(np.maximum(power, 1e-30) / 0.5)
    np.savetxt(path, np.column_stack([frequency, level]), header=header, fmt="%.6g")
    return frequency[64]


def test_spectrum_known_tone(tmp_path):
    tone = write_spectrum(tmp_path / "spectrum.dat",
                          "the model's output spectrum at -6 dBFS, SNDR 78.50 dB,\nfrequency_hz power_dbfs")
    frequency, power, amplitude, sndr = plots.read_spectrum(tmp_path)
    assert amplitude == -6
    assert sndr == pytest.approx(78.5)
    assert frequency[np.argmax(power)] == pytest.approx(tone)
    assert np.max(power) == pytest.approx(-6, abs=0.1)
    assert np.median(power[1:50]) < np.median(power[-50:]) - 40


def test_spectrum_without_sndr_fails(tmp_path):
    write_spectrum(tmp_path / "spectrum.dat", "the model's output spectrum at -6 dBFS\nfrequency_hz power_dbfs")
    with pytest.raises(PlotError, match="no amplitude"):
        plots.read_spectrum(tmp_path)


def test_spectrum_missing_fails(tmp_path):
    with pytest.raises(PlotError, match="missing"):
        plots.read_spectrum(tmp_path)


# transfer and step runs

def write_transfer_run(runs, level, bits):
    folder = plots.run_folder(runs, "transfer", f"tt_idc_ua_{level:g}")
    folder.mkdir(parents=True)
    first = 10e-9 + 7.25 * PERIOD
    (folder / "cycles.txt").write_text(f"first_sample_s {first}\ncycles {len(bits)}\n")
    time, level_v = bit_wave(bits, first)
    write_wrdata(folder / "bits.dat", time, level_v, np.full_like(time, 0.95), np.full_like(time, 0.85))


def test_transfer_points_signed_error(tmp_path):
    write_transfer_run(tmp_path, 1.0, np.tile([1, 1, 0, 1, 0, 1, 1, 0], 25))
    write_transfer_run(tmp_path, -2.0, np.tile([0, 1, 0, 0], 50))
    inputs, densities, errors = plots.transfer_points(tmp_path, [1.0, -2.0], VDD)
    assert list(inputs) == [1.0, -2.0]
    assert densities == pytest.approx([0.625, 0.25])
    assert errors == pytest.approx([0.0, 0.0])
    write_transfer_run(tmp_path, 3.0, np.tile([1, 0], 100))
    inputs, densities, errors = plots.transfer_points(tmp_path, [3.0], VDD)
    assert errors == pytest.approx([0.5 - 0.875])


def test_transfer_missing_level_fails(tmp_path):
    write_transfer_run(tmp_path, 1.0, np.tile([1, 1, 0, 1, 0, 1, 1, 0], 25))
    with pytest.raises(PlotError, match="-3 uA"):
        plots.transfer_points(tmp_path, [1.0, -3.0], VDD)


def write_step_run(folder, names=8):
    folder.mkdir(parents=True, exist_ok=True)
    first = 10e-9 + 7.25 * PERIOD
    start = 10e-9 + 26 * PERIOD + 20e-9
    bits = np.tile([1, 0, 1, 1], 20)
    (folder / "cycles.txt").write_text(f"first_sample_s {first}\nfirst_cycle 6\ncycles {bits.size}\n"
                                       f"step_cycle0 26\nstep_s0 {start}\n")
    time, bs = bit_wave(bits, first)
    vgp = 0.9 + np.where(time > start, 0.006, 0.0)
    vgn = np.full_like(time, 0.9)
    v1p = 0.9 + np.where(time > start, 0.4, 0.1)
    v1n = 0.9 - np.where(time > start, 0.4, 0.1)
    waves = [bs, vgp, vgn, vgn, vgn, vgn, v1p, v1n][:names]
    write_wrdata(folder / "step0.dat", time, *waves)
    return start, bits


def test_step_traces(tmp_path):
    start, bits = write_step_run(tmp_path)
    traces = plots.step_traces(tmp_path, VDD)
    after = traces["time_us"] > 1e6 * start
    assert np.allclose(traces["virtual_ground_mv"][after], 6.0)
    assert np.allclose(traces["virtual_ground_mv"][~after], 0.0)
    assert np.allclose(traces["state_v"][after], 0.8)
    assert np.allclose(traces["state_v"][~after], 0.2)
    assert list(traces["bits"]) == list(bits)
    assert traces["start_us"] == pytest.approx(1e6 * start)
    assert traces["end_us"] - traces["start_us"] == pytest.approx(20.0)


def test_step_without_first_state_fails(tmp_path):
    write_step_run(tmp_path, names=6)
    with pytest.raises(PlotError, match="12 columns, expected 16"):
        plots.step_traces(tmp_path, VDD)


def test_step_without_start_fails(tmp_path):
    write_step_run(tmp_path)
    text = (tmp_path / "cycles.txt").read_text()
    (tmp_path / "cycles.txt").write_text(text.replace("step_s0", "step_x0"))
    with pytest.raises(PlotError, match="step_s0"):
        plots.step_traces(tmp_path, VDD)
