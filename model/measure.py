"""SNDR measurements of a bitstream

Streams are in full-scale units (a bit is +1 or -1) at the clock rate, one
value per cycle. dBFS is referred to a full-scale sine.
"""

import numpy as np

CLOCK_HZ = 1.024e6
BAND_HZ = 4e3
TONE_BINS = 4          # Blackman-Harris main lobe, each side
DC_BINS = 4
DECIMATION = 16
SINC_ORDER = 3


class MeasureError(Exception):
    """A stream or record that cannot give the figure."""


def check_stream(stream, name="stream", least=64):
    stream = np.asarray(stream, dtype=float)
    if stream.ndim != 1 or len(stream) < least:
        raise MeasureError(f"{name} must be one row of {least} values or more")
    if not np.all(np.isfinite(stream)):
        raise MeasureError(f"{name} holds values that are not numbers")
    return stream


def to_levels(bits):
    """Bits 0/1 as -1/+1; anything else fails."""
    bits = np.asarray(bits)
    if bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("a bitstream holds only 0 and 1")
    return 2.0 * bits - 1.0


def blackman_harris(length):
    n = np.arange(length)
    a = (0.35875, 0.48829, 0.14128, 0.01168)
    phase = 2 * np.pi * n / length
    return a[0] - a[1] * np.cos(phase) + a[2] * np.cos(2 * phase) - a[3] * np.cos(3 * phase)


def power_spectrum(stream, least=64):
    """Power per bin of a windowed stream, one-sided, so that a bin sum gives mean square."""
    stream = check_stream(stream, least=least)
    window = blackman_harris(len(stream))
    spectrum = np.abs(np.fft.rfft(stream * window)) ** 2 / (len(stream) * np.sum(window ** 2))
    spectrum[1:] *= 2
    if len(stream) % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def band_sndr_db(spectrum, tone_bin, band_bin, dc_bins, tone_bins):
    """Tone bins' power over the rest of the band's, DC set aside; set-aside bins count at the band's mean."""
    tone = slice(tone_bin - tone_bins, tone_bin + tone_bins + 1)
    signal = np.sum(spectrum[tone])
    counted = np.ones(band_bin + 1, dtype=bool)
    counted[:dc_bins] = False
    counted[tone] = False
    noise = np.sum(spectrum[:band_bin + 1][counted]) * (band_bin + 1 - dc_bins) / np.count_nonzero(counted)
    if signal <= 0 or noise <= 0:
        raise MeasureError("no tone or no noise in the band")
    return 10 * np.log10(signal / noise)


def sndr_db(stream, tone_bin, band_hz=BAND_HZ, clock_hz=CLOCK_HZ):
    """Tone power over the rest of the band's power, with the bins around the tone and DC set aside.

    The noise of the set-aside bins is taken as the band's mean per bin.
    """
    stream = check_stream(stream)
    spectrum = power_spectrum(stream)
    band_bin = int(band_hz * len(stream) / clock_hz)
    if not DC_BINS + TONE_BINS < tone_bin < band_bin - TONE_BINS:
        raise MeasureError(f"tone bin {tone_bin} is not inside the band (bins {DC_BINS} to {band_bin})")
    return band_sndr_db(spectrum, tone_bin, band_bin, DC_BINS, TONE_BINS)


RECORD_TONE_BINS = 1   # Hann main lobe of a coherent tone, each side
RECORD_DC_BINS = 2


def hann(length):
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)


def record_sndr_db(stream, tone_bin, band_hz=BAND_HZ, clock_hz=CLOCK_HZ):
    """SNDR of a short record holding a whole number of tone periods, through a Hann window.

    A coherent tone fills its own bin and one on each side; DC fills the first
    two. The noise of the set-aside bins is taken as the band's mean per bin.
    """
    stream = check_stream(stream)
    window = hann(len(stream))
    spectrum = np.abs(np.fft.rfft(stream * window)) ** 2
    band_bin = int(band_hz * len(stream) / clock_hz)
    if not RECORD_DC_BINS + RECORD_TONE_BINS <= tone_bin <= band_bin - RECORD_TONE_BINS - 1:
        raise MeasureError(f"tone bin {tone_bin} is not inside the band (bins {RECORD_DC_BINS} to {band_bin})")
    return band_sndr_db(spectrum, tone_bin, band_bin, RECORD_DC_BINS, RECORD_TONE_BINS)


def tone(cycles, tone_bin, amplitude, delay=0.0):
    n = np.arange(cycles) - delay
    return amplitude * np.sin(2 * np.pi * tone_bin * n / cycles)


def sinc_filter(stream, factor=DECIMATION, order=SINC_ORDER):
    """A sinc^order decimation filter's output at every cycle; sample m ends its window at cycle m."""
    kernel = np.ones(factor) / factor
    response = kernel
    for _ in range(order - 1):
        response = np.convolve(response, kernel)
    return np.convolve(stream, response)[:len(stream)], len(response)


def clean_samples(cycles, excluded, span):
    """Samples whose filter window of span cycles lies wholly outside every excluded span (first, last)."""
    ends = np.arange(cycles)
    usable = ends - span + 1 >= 0
    for first, last in excluded:
        usable &= (ends < first) | (ends - span + 1 > last)
    return usable


def clean_words(usable, factor=DECIMATION, least=16):
    """Word indices: every factor-th clean sample, counted from the start of each run of clean samples."""
    edges = np.flatnonzero(np.diff(np.concatenate([[0], usable.astype(int), [0]])))
    runs = []
    for first, last in zip(edges[::2], edges[1::2]):
        words = np.arange(first, last, factor)
        if len(words) >= least:
            runs.append(words)
    if not runs:
        raise MeasureError("no run of clean words is long enough to measure")
    return runs


def band_power_of_runs(error, runs, clock_hz, band_hz=BAND_HZ):
    """Mean in-band power of the error words, run by run."""
    total = 0.0
    weight = 0
    for words in runs:
        segment = error[words]
        spectrum = power_spectrum(segment, least=len(segment))
        band_bin = int(band_hz * len(segment) / clock_hz)
        total += np.sum(spectrum[1:band_bin + 1]) * len(segment)
        weight += len(segment)
    return total / weight


def fit_reference(samples, reference_samples):
    """Least-squares gain and offset of the reference in the samples."""
    basis = np.column_stack([reference_samples, np.ones(len(reference_samples))])
    (gain, offset), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return gain, offset


def gapped_sndr_db(stream, reference_of_delay, excluded, signal_power, delays=np.linspace(-8, 8, 161),
                   clock_hz=CLOCK_HZ):
    """SNDR of a stream against a delayed reference in the words clear of the excluded spans.

    reference_of_delay(delay) gives the reference at the clock rate with that
    delay in cycles. Gain and delay are fitted out of the clean words; the
    error's in-band power is taken window by window over runs of clean words.
    Returns the SNDR in dB, the gain and the delay.
    """
    stream = check_stream(stream)
    filtered, span = sinc_filter(stream)
    usable = clean_samples(len(stream), excluded, span)
    if np.count_nonzero(usable) < len(usable) / 4:
        raise MeasureError("fewer than a quarter of the samples are clear of the excluded spans")
    runs = clean_words(usable)
    words = np.concatenate(runs)

    def residual(delay):
        reference, _ = sinc_filter(reference_of_delay(delay))
        gain, offset = fit_reference(filtered[words], reference[words])
        error = filtered - gain * reference - offset
        return np.sum(error[words] ** 2), gain, error

    # coarse grid, then a golden-section search around the best point
    scores = [residual(delay)[0] for delay in delays]
    best = int(np.argmin(scores))
    low = delays[max(best - 1, 0)]
    high = delays[min(best + 1, len(delays) - 1)]
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(30):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if residual(left)[0] < residual(right)[0]:
            high = right
        else:
            low = left
    delay = (low + high) / 2
    _, gain, error = residual(delay)
    noise = band_power_of_runs(error, runs, clock_hz / DECIMATION)
    return 10 * np.log10(gain ** 2 * signal_power / noise), gain, delay


def burst_spans(cycles, first, every, length):
    """(first, last) cycles of each burst."""
    return [(start, start + length - 1) for start in range(first, cycles, every)]


def burst_loss_db(quiet, bursty, reference_quiet, reference_bursty, spans, recovery, signal_power):
    """SNDR without bursts minus SNDR with them, on the same clean words.

    reference_* map a delay in cycles to the reference (the input clipped to
    full scale) at the clock rate. Each span is set aside with the recovery
    cycles after it, in both streams.
    """
    excluded = [(first, last + recovery) for first, last in spans]
    quiet_db, _, _ = gapped_sndr_db(quiet, reference_quiet, excluded, signal_power)
    bursty_db, _, _ = gapped_sndr_db(bursty, reference_bursty, excluded, signal_power)
    return quiet_db - bursty_db, quiet_db, bursty_db
