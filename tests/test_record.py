"""Short-record SNDR and the tone bench's post script"""

import numpy as np
import pytest

from model.measure import MeasureError, record_sndr_db
from model.strix_model import modulate
from strixlib import bitstream as bs
from strixlib.bitstream import PERIOD

CYCLES = 4096


def noisy_tone(amplitude, sigma, seed, tone_bin=7):
    n = np.arange(CYCLES)
    noise = sigma * np.random.default_rng(seed).standard_normal(CYCLES)
    return amplitude * np.sin(2 * np.pi * tone_bin * n / CYCLES) + noise


def expected_db(amplitude, sigma):
    # white noise spreads sigma^2 evenly over the bins up to half the clock; the band counts from bin 2
    band_bins = int(4e3 * CYCLES / 1.024e6) + 1 - 2
    return 10 * np.log10(amplitude ** 2 / 2 / (sigma ** 2 * band_bins / (CYCLES / 2)))


def mean_db(amplitude, sigma, seeds=40):
    figures = np.array([record_sndr_db(noisy_tone(amplitude, sigma, seed), 7) for seed in range(seeds)])
    return -10 * np.log10(np.mean(10 ** (-figures / 10)))


def test_record_sndr_of_a_tone_in_white_noise():
    print("record: tone in white noise, forty seeds", flush=True)
    assert mean_db(0.7, 1e-3) == pytest.approx(expected_db(0.7, 1e-3), abs=0.5)


def test_record_sndr_follows_the_amplitude():
    assert mean_db(0.7, 1e-3) - mean_db(0.35, 1e-3) == pytest.approx(6.02, abs=0.3)


def test_record_sndr_of_the_ideal_loop():
    # a second-order loop at -3 dBFS over 4,096 cycles lies far above the 70 dB of the row
    n = np.arange(CYCLES + 64)
    level = 10 ** (-3 / 20) * np.sin(2 * np.pi * 7 * (n - 64) / CYCLES)
    bits = modulate(level)[64:]
    figure = record_sndr_db(2.0 * bits - 1.0, 7)
    assert 75 < figure < 110


@pytest.mark.parametrize("tone_bin", [1, 16, 40])
def test_record_tone_outside_the_band_fails(tone_bin):
    with pytest.raises(MeasureError):
        record_sndr_db(noisy_tone(0.7, 1e-3, 0, tone_bin), tone_bin)


def test_record_garbled_stream_fails():
    stream = noisy_tone(0.7, 1e-3, 0)
    stream[100] = np.nan
    with pytest.raises(MeasureError):
        record_sndr_db(stream, 7)
    with pytest.raises(MeasureError):
        record_sndr_db(stream[:10], 7)


def write_tone_run(folder, bits, first, v1_peak=0.3, v2_peak=0.6):
    time = np.arange(-1, len(bits) + 1) * PERIOD + first - 0.25 * PERIOD
    levels = np.concatenate([[0], bits, [0]]) * 1.8
    fine = np.linspace(time[0], time[-1], 20 * len(time))
    level = levels[np.clip(np.searchsorted(time, fine, side="right") - 1, 0, len(levels) - 1)]
    ramp = np.linspace(-1, 1, len(fine))
    columns = [level, 0.9 + v1_peak / 2 * ramp, 0.9 - v1_peak / 2 * ramp, 0.9 + v2_peak / 2 * ramp,
               0.9 - v2_peak / 2 * ramp]
    table = np.column_stack([x for column in columns for x in (fine, column)])
    np.savetxt(folder / "tone.dat", table)
    (folder / "cycles.txt").write_text(f"first_sample_s {first}\ncycles {len(bits)}\ntone_bin 7\n"
                                       "amplitude_dbfs -3\n")


def test_post_tone_reads_the_record(tmp_path):
    print("record: tone bench post script on an ideal loop's bits", flush=True)
    n = np.arange(CYCLES)
    bits = modulate(10 ** (-3 / 20) * np.sin(2 * np.pi * 7 * n / CYCLES))
    write_tone_run(tmp_path, bits, 71.25 * PERIOD)
    figures = bs.post_tone(tmp_path, 1.8)
    assert figures["sndr_db"] == pytest.approx(record_sndr_db(2.0 * bits - 1.0, 7), abs=1e-9)
    assert figures["density"] == pytest.approx(bits.mean())
    assert figures["v1_peak_mv"] == pytest.approx(300, rel=0.01)
    assert figures["v2_peak_mv"] == pytest.approx(600, rel=0.01)
    assert np.array_equal(np.loadtxt(tmp_path / "bits.txt"), bits)


def test_post_tone_without_its_record_fails(tmp_path):
    with pytest.raises(bs.MeasureError):
        bs.post_tone(tmp_path, 1.8)
    (tmp_path / "cycles.txt").write_text("first_sample_s 1e-6\ncycles 4096\ntone_bin 7\n")
    (tmp_path / "tone.dat").write_text("0 0 0 0\n")
    with pytest.raises(bs.MeasureError):
        bs.post_tone(tmp_path, 1.8)
