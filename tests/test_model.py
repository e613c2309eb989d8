"""Tests of the behavioural model and its SNDR measurements"""

import dataclasses

import numpy as np
import pytest

from model import measure
from model.measure import MeasureError
from model.strix_model import (CLOCK_HZ, Curve, NoiseSpectrum, Parameters, modulate, shaped_noise, simulate,
                               tone_with_bursts)

CYCLES = 65536
TONE_BIN = 67
OSR = 128


def formula_sqnr_db(amplitude):
    """Second-order NTF (1 - 1/z)^2 with a 1-bit quantizer's white error of variance 1/3.

    In-band error power: sigma^2 pi^4 / (5 OSR^5) (any delta-sigma text, the
    noise-shaping chapter).
    """
    noise = (1 / 3) * np.pi ** 4 / (5 * OSR ** 5)
    return 10 * np.log10(amplitude ** 2 / 2 / noise)


def sweep_deviation(params, levels_dbfs=(-30, -25, -20, -15)):
    amplitudes = 10 ** (np.array(levels_dbfs) / 20)
    inputs = np.vstack([tone_with_bursts(CYCLES, TONE_BIN, a) for a in amplitudes])
    bits = simulate(params, inputs, cycles_settle=1000)
    values = []
    for row, amplitude in zip(bits, amplitudes):
        try:
            values.append(measure.sndr_db(measure.to_levels(row), TONE_BIN) - formula_sqnr_db(amplitude))
        except MeasureError:
            values.append(-200.0)
    return float(np.mean(values))


# the loop against an independent reference

def test_ideal_loop_matches_the_published_sqnr():
    print("ideal loop against the second-order formula")
    assert abs(sweep_deviation(Parameters())) < 2.0


def test_doubled_k2_is_caught():
    assert sweep_deviation(Parameters(k2=2.0)) < -4.0


def test_swapped_dac_sign_is_caught():
    assert sweep_deviation(Parameters(dac_one=-1.0, dac_zero=-1.0)) < -20.0


def test_model_matches_the_plain_loop():
    u = tone_with_bursts(3000, 5, 0.5)
    assert np.array_equal(simulate(Parameters(), u[None, :])[0], modulate(u))


def test_density_follows_the_input():
    bits = simulate(Parameters(), np.full((2, 4000), [[0.25], [-0.5]]))
    assert np.mean(bits[0]) == pytest.approx(0.625, abs=0.002)
    assert np.mean(bits[1]) == pytest.approx(0.25, abs=0.002)


def test_clamp_holds_the_first_state():
    clamp = Curve([-10, -3, -2, 2, 3, 10], [-70, -7, 0, 0, 7, 70])
    params = Parameters(clamp=clamp)
    # three times full scale for 20 cycles: the first state stops near where the clamp takes 2
    free = simulate(Parameters(), np.full((1, 20), 3.0))
    held = simulate(params, np.full((1, 20), 3.0))
    assert free.shape == held.shape
    assert np.all(held[0, 3:] == 1)


# noise from .noise

def test_noise_spectrum_from_two_bands():
    truth = NoiseSpectrum(white=4e-26, flicker=2e-23)
    low = np.sqrt(truth.band_power(10, 400))
    high = np.sqrt(truth.band_power(400, 4000))
    fitted = NoiseSpectrum.from_bands((10, 400), (400, 4000), low, high)
    assert fitted.white == pytest.approx(truth.white, rel=1e-9)
    assert fitted.flicker == pytest.approx(truth.flicker, rel=1e-9)


def test_noise_spectrum_with_one_part_absent():
    truth = NoiseSpectrum(white=0.0, flicker=2e-23)
    fitted = NoiseSpectrum.from_bands((10, 400), (400, 4000), np.sqrt(truth.band_power(10, 400)) * 1.01,
                                      np.sqrt(truth.band_power(400, 4000)))
    assert fitted.white >= 0 and fitted.flicker > 0


def test_shaped_noise_has_the_band_power():
    spectrum = NoiseSpectrum(white=1e-26, flicker=1e-23)
    sequence = shaped_noise(spectrum, CYCLES, seed=5)
    frequency = np.fft.rfftfreq(CYCLES, 1 / CLOCK_HZ)
    power = np.abs(np.fft.rfft(sequence)) ** 2 * 2 / CYCLES ** 2
    band = (frequency >= 10) & (frequency <= 4000)
    assert np.sum(power[band]) == pytest.approx(spectrum.band_power(10, 4000), rel=0.15)
    assert np.array_equal(sequence, shaped_noise(spectrum, CYCLES, seed=5))


def test_dac_noise_is_gain_noise():
    # 1/f DAC noise rides on the signal, so its SNR holds with amplitude; an additive floor's does not
    noise = NoiseSpectrum(flicker=(40e-9) ** 2 / np.log(4000 / 10))
    levels = (-6, -12)

    def sndr(params):
        amplitudes = 10 ** (np.array(levels) / 20)
        inputs = np.vstack([tone_with_bursts(CYCLES, TONE_BIN, a) for a in amplitudes])
        bits = simulate(params, inputs, cycles_settle=1000, noise_seed=3)
        return [measure.sndr_db(measure.to_levels(row), TONE_BIN) for row in bits]

    gain = sndr(Parameters(dac_noise=noise))
    floor = sndr(Parameters(floor_noise=noise))
    assert abs(gain[0] - gain[1]) < 1.5
    assert floor[0] - floor[1] == pytest.approx(6.0, abs=1.5)
    assert gain[0] == pytest.approx(20 * np.log10(4e-6 / 40e-9), abs=2.0)


# the SNDR code

def test_sndr_of_a_sine_of_known_snr():
    rng = np.random.default_rng(11)
    sigma = 1e-3
    stream = tone_with_bursts(CYCLES, TONE_BIN, 0.5) + sigma * rng.standard_normal(CYCLES)
    expected = 10 * np.log10(0.125 / (sigma ** 2 * 4000 / (CLOCK_HZ / 2)))
    assert measure.sndr_db(stream, TONE_BIN) == pytest.approx(expected, abs=0.5)
    doubled = tone_with_bursts(CYCLES, TONE_BIN, 1.0) + sigma * rng.standard_normal(CYCLES)
    assert measure.sndr_db(doubled, TONE_BIN) == pytest.approx(expected + 6.02, abs=0.5)


@pytest.mark.parametrize("stream", [np.array([]), np.full(CYCLES, np.nan), np.ones((2, CYCLES)), np.ones(10)])
def test_garbled_stream_fails(stream):
    with pytest.raises(MeasureError):
        measure.sndr_db(stream, TONE_BIN)


@pytest.mark.parametrize("bits", [np.array([]), np.array([0, 1, 2]), np.array([0.5, 1.0])])
def test_garbled_bits_fail(bits):
    with pytest.raises(MeasureError):
        measure.to_levels(bits)


def test_tone_outside_the_band_fails():
    with pytest.raises(MeasureError):
        measure.sndr_db(tone_with_bursts(CYCLES, 300, 0.5), 300)


# burst loss

LENGTH = 20e-6 * CLOCK_HZ
AMPLITUDE = 0.5
SPANS = measure.burst_spans(CYCLES, 4096, 8192, int(np.ceil(LENGTH)))


def quiet_reference(delay):
    return tone_with_bursts(CYCLES, TONE_BIN, AMPLITUDE, delay=delay)


def burst_reference(delay):
    return tone_with_bursts(CYCLES, TONE_BIN, AMPLITUDE, 3.0, 4096, 8192, LENGTH, delay=delay, clip=1.0)


@pytest.fixture(scope="module")
def quiet_stream():
    bits = simulate(Parameters(), quiet_reference(0.0)[None, :], cycles_settle=1000)
    return measure.to_levels(bits[0])


def loss(quiet, bursty, reference=burst_reference, spans=SPANS):
    return measure.burst_loss_db(quiet, bursty, quiet_reference, reference, spans, 20, AMPLITUDE ** 2 / 2)[0]


def test_burst_free_stream_loses_nothing(quiet_stream):
    assert abs(loss(quiet_stream, quiet_stream, quiet_reference)) <= 0.3


def test_perfect_clipped_converter_loses_nothing(quiet_stream):
    # the same quantization error on top of the clipped input
    perfect = quiet_stream + burst_reference(0.0) - quiet_reference(0.0)
    assert abs(loss(quiet_stream, perfect)) <= 0.3


def test_forty_wrong_bits_after_each_burst_lose_over_3_db(quiet_stream):
    forced = quiet_stream + burst_reference(0.0) - quiet_reference(0.0)
    for _, last in SPANS:
        forced[last + 1:last + 41] = 1.0
    assert loss(quiet_stream, forced) > 3.0


def test_wrong_bits_inside_the_recovery_allowance_are_forgiven(quiet_stream):
    forced = quiet_stream + burst_reference(0.0) - quiet_reference(0.0)
    for _, last in SPANS:
        forced[last + 1:last + 21] = 1.0
    assert abs(loss(quiet_stream, forced)) <= 0.3


def test_delayed_stream_is_fitted(quiet_stream):
    # the two cycles that wrap round are set aside like a burst
    delayed = np.roll(quiet_stream, 2)
    assert abs(loss(quiet_stream, delayed, quiet_reference, [(0, 1)] + SPANS)) <= 0.3


@pytest.mark.parametrize("bad", [np.array([]), np.full(CYCLES, np.nan), np.ones(100)])
def test_missing_or_garbled_burst_stream_fails(quiet_stream, bad):
    with pytest.raises(MeasureError):
        loss(quiet_stream, bad)


# measured curves

@pytest.mark.parametrize("x, y", [([0, 1], [0, 1]), ([0, 2, 1], [0, 1, 2]), ([0, 1, np.nan], [0, 1, 2]),
                                  ([0, 1, 2], [0, 1])])
def test_garbled_curve_fails(x, y):
    with pytest.raises(ValueError):
        Curve(x, y)


# parameters from block results

from model.bench import BenchError, parameters  # noqa: E402

GM_SIDE = 1.6e-6      # per-side current per volt of differential state, A/V
UNIT1 = 0.072         # V
UNIT2 = 0.09          # V


def block_figures(k2=1.0):
    return {
        "loop_coeff": {"u1_mv": 1e3 * UNIT1, "k2_term_mv": 1e3 * UNIT2, "k1": 1.0, "k2": k2, "k3": 1.5,
                       "delay_up_ns": 10.0, "delay_down_ns": 12.0, "dac_one_ua": 4.0, "dac_zero_ua": 4.0},
        "ota1_ac": {"gain_db": 70.0},
        "clamp_curve": {"release_mv": 600.0},
        "comp_dc": {"offset_mv": 0.5, "hysteresis_mv": 1.0, "delay_10mv_ns": 4.0, "delay_1mv_ns": 5.0,
                    "delay_0p1mv_ns": 7.0},
        "noise": {"i_dac_low_na": 0.3, "i_dac_high_na": 0.2, "i_floor_low_na": 0.1, "i_floor_high_na": 0.1},
    }


def write_blocks(folder, limiter_gm=GM_SIDE):
    """Block folders with linear curves: OTA2 and the limiter carry limiter_gm per volt of their state."""
    folders = {}
    for deck in ("ota2_dc", "clamp_curve", "limiter_curve"):
        folders[deck] = folder / deck
        folders[deck].mkdir()
    v_side = np.linspace(-0.3, 0.3, 61)
    np.savetxt(folders["ota2_dc"] / "ota2_curve.dat", np.column_stack([v_side, GM_SIDE * 2 * v_side / 2]))
    v_clamp = np.linspace(-1.4, 1.4, 15)
    np.savetxt(folders["clamp_curve"] / "clamp_curve.dat", np.column_stack([v_clamp, -1e-6 * v_clamp ** 3]))
    v_limit = np.linspace(-0.9, 0.9, 19)
    np.savetxt(folders["limiter_curve"] / "limiter_curve.dat", np.column_stack([v_limit, -limiter_gm * v_limit / 2]))
    return folders


@pytest.mark.parametrize("k2", [0.8, 1.3])
def test_limiter_equal_to_ota2_cancels_its_term(tmp_path, k2):
    print("limiter with OTA2's current per volt against OTA2's term")
    params = parameters(block_figures(k2), write_blocks(tmp_path))
    volts = np.linspace(-0.25, 0.25, 11)
    ota2_term = params.k2 * params.ota2(volts / UNIT1)
    limiter_term = params.limiter(volts / UNIT2)
    assert np.allclose(limiter_term, ota2_term, rtol=1e-6, atol=1e-9)


def test_doubled_limiter_doubles_its_term(tmp_path):
    (tmp_path / "single").mkdir()
    (tmp_path / "double").mkdir()
    single = parameters(block_figures(), write_blocks(tmp_path / "single"))
    double = parameters(block_figures(), write_blocks(tmp_path / "double", 2 * GM_SIDE))
    x2 = np.array([-6.0, -2.0, 3.0, 7.0])
    assert np.allclose(double.limiter(x2), 2 * single.limiter(x2), rtol=1e-6)
    assert np.all(single.limiter(x2) * x2 > 0)


def test_limiter_that_pushes_is_refused(tmp_path):
    with pytest.raises(BenchError):
        parameters(block_figures(), write_blocks(tmp_path, -GM_SIDE))


# the step record against the transistors

from pathlib import Path  # noqa: E402

from model.bench import read_parameters  # noqa: E402
from model.strix_model import step_inputs, step_recovery  # noqa: E402
from strixlib.bitstream import steady_pattern  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def steady():
    return steady_pattern(density=0.75)


def test_step_inputs_follow_the_bench():
    inputs = step_inputs(26)
    # cycle 26 is the fifth after the release; the step leaves 20 ns of it and half of cycle 46
    assert inputs[21] == 0.0
    assert inputs[22] == pytest.approx(3.0 * (1 - 20e-9 * 1.024e6))
    assert inputs[23:42] == pytest.approx(np.full(19, 3.0))
    assert inputs[42] == pytest.approx(3.0 * 0.50048 + 0.5 * 0.49952)
    assert inputs[43:] == pytest.approx(np.full(len(inputs) - 43, 0.5))


def test_model_recovers_as_the_transistors_at_ss_100c(steady):
    params, case = read_parameters(CASES / "model_step_ss_100c.txt")
    recovery, runs = step_recovery(params, *steady)
    print(f"model {recovery} cycles ({runs}), transistors {case['transistor_recovery_cycles']}")
    assert abs(recovery - case["transistor_recovery_cycles"]) <= 2


def test_model_recovers_with_the_overload_release_as_the_transistors_at_ss_100c(steady):
    # the block results of the as-built case with the detectors' VDD/3 threshold at 1.62 V; the
    # transistors' 17 cycles come from the step bench at ss and 100 C with the detectors (schematic core)
    params, case = read_parameters(CASES / "model_step_ss_100c.txt")
    threshold = 2 * (1.62 / 2 - 1.62 / 3) * 1e3 / case["unit1_mv"]
    released = dataclasses.replace(params, hold2="reset", hold_above=threshold, hold_level=0.0)
    recovery, runs = step_recovery(released, *steady)
    print(f"model {recovery} cycles ({runs}) with the overload release, transistors 17")
    assert abs(recovery - 17) <= 2


def test_ideal_loop_without_limits_never_recovers(steady):
    recovery, _ = step_recovery(Parameters(), *steady)
    assert recovery >= 100


@pytest.mark.parametrize("text", ["", "# only a header\n", "{\"parameters\": {\"k9\": 1}}", "{\"k1\": 1}"])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "parameters.json"
    path.write_text(text)
    with pytest.raises(BenchError):
        read_parameters(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(BenchError):
        read_parameters(tmp_path / "parameters.json")


# comparator delay against overdrive

DELAYED = dict(delay_up=0.01, delay_down=0.01, delay_levels=[0.01, 0.1, 1.0], delay_extra=[0.02, 0.01, 0.0])


@pytest.mark.parametrize("overdrive, delay", [(1.0, 0.01), (5.0, 0.01), (0.1, 0.02), (0.01, 0.03), (0.001, 0.03),
                                              (np.sqrt(0.001), 0.025)])
def test_edge_charge_follows_the_overdrive(overdrive, delay):
    # from zero, a rising edge lands 2 delay of each DAC's step, then a period at bit 1 follows
    print(f"edge at {overdrive} units past the threshold")
    _, states = simulate(Parameters(**DELAYED), np.zeros((1, 2)), state=(0.0, overdrive), trace=True)
    x1 = 2 * delay - 1
    assert states[0, 0, 1] == pytest.approx(x1, abs=1e-9)
    assert states[1, 0, 1] == pytest.approx(overdrive + 1.5 * 2 * delay + (2 * delay + x1) / 2 - 1.5, abs=1e-9)


def test_falling_edge_charge_has_the_other_sign():
    _, states = simulate(Parameters(**DELAYED), np.zeros((1, 2)), state=(0.0, -0.01), last_bit=True, trace=True)
    assert states[0, 0, 1] == pytest.approx(-2 * 0.03 + 1, abs=1e-9)


def test_comparator_delays_enter_the_parameters(tmp_path):
    params = parameters(block_figures(), write_blocks(tmp_path))
    period_ns = 1e9 / 1.024e6
    assert params.delay_levels == pytest.approx([0.1e-3 / UNIT2, 1e-3 / UNIT2, 10e-3 / UNIT2])
    assert params.delay_extra == pytest.approx([3.0 / period_ns, 1.0 / period_ns, 0.0])


@pytest.mark.parametrize("levels, extra", [([0.1, 0.01], [0.0, 0.01]), ([0.1], [0.0, 0.01])])
def test_garbled_delay_curve_fails(levels, extra):
    with pytest.raises(ValueError):
        simulate(Parameters(delay_levels=levels, delay_extra=extra), np.zeros((1, 4)))


# recovery remedies on an ideal loop with a clamp

CLAMPED = dict(clamp=Curve([-20, -7, -6, 6, 7, 20], [-140, -7, 0, 0, 7, 140]))


@pytest.mark.parametrize("options, most", [
    ({"limit2": 6.0}, 20),
    ({"hold2": "hold", "hold_above": 4.0}, 20),
    ({"hold2": "reset", "hold_above": 4.0, "hold_level": 1.0}, 20),
])
def test_remedy_recovers_an_ideal_clamped_loop(steady, options, most):
    print(f"remedy {options}")
    assert step_recovery(Parameters(**CLAMPED), *steady)[0] >= 100
    assert step_recovery(Parameters(**CLAMPED, **options), *steady)[0] <= most


@pytest.mark.parametrize("options", [{"hold2": "cut", "hold_above": 4.0},
                                     {"hold2": "hold", "hold_above": 4.0, "hold_release": "opposite"}])
def test_remedy_that_starves_the_first_integrator_never_recovers(steady, options):
    assert step_recovery(Parameters(**CLAMPED, **options), *steady)[0] >= 100


@pytest.mark.parametrize("options", [{"limit2": 6.0}, {"hold2": "hold", "hold_above": 4.0},
                                     {"hold2": "reset", "hold_above": 4.0}])
def test_remedy_leaves_a_tone_alone(options):
    u = tone_with_bursts(8192, 7, 10 ** (-3 / 20))[None, :]
    assert np.array_equal(simulate(Parameters(**options), u), simulate(Parameters(), u))


def test_reset_holds_the_second_state_on_the_clamps_side():
    params = Parameters(**CLAMPED, hold2="reset", hold_above=4.0, hold_level=1.0)
    _, states = simulate(params, np.full((2, 12), [[3.0], [-3.0]]), trace=True)
    held = np.abs(states[0]) >= 4.0
    assert np.any(held[0]) and np.any(held[1])
    assert np.all(states[1, 0][held[0]] == 1.0) and np.all(states[1, 1][held[1]] == -1.0)


@pytest.mark.parametrize("options", [{"hold2": "freeze"}, {"hold2": "hold", "hold_release": "later"}])
def test_unknown_remedy_fails(options):
    with pytest.raises(ValueError):
        simulate(Parameters(**options), np.zeros((1, 4)))


def test_overload_release_from_the_detectors_threshold(tmp_path):
    params = parameters(block_figures(), write_blocks(tmp_path))
    assert params.hold2 == "reset"
    assert params.hold_above == pytest.approx(0.6 / UNIT1)
    assert params.hold_level == 0.0


def test_overload_release_below_zero_is_refused(tmp_path):
    figures = block_figures()
    figures["clamp_curve"]["release_mv"] = -5.0
    with pytest.raises(BenchError):
        parameters(figures, write_blocks(tmp_path))


def test_reset_forces_the_bit_to_the_clamps_side():
    print("reset second integrator: bits on the clamp's side while the flag stands")
    params = Parameters(hold2="reset", hold_above=3.0, hold_level=0.0, offset=0.4)
    bits = simulate(params, np.full((1, 40), 0.5), state=(5.0, -2.0))[0]
    assert np.all(bits[:3] == 1)
    bits = simulate(params, np.full((1, 40), -0.5), state=(-5.0, 2.0))[0]
    assert np.all(bits[:3] == 0)


def test_runs_before_the_detectors_read_without_release(tmp_path):
    figures = block_figures()
    del figures["clamp_curve"]["release_mv"]
    with pytest.raises(KeyError):
        parameters(figures, write_blocks(tmp_path))
    (tmp_path / "before").mkdir()
    params = parameters(figures, write_blocks(tmp_path / "before"), overload_release=False)
    assert params.hold2 == "none"


def test_figures_from_the_constants_plot_are_read():
    from model.bench import read_figures
    log = "const.snr_noise_db = 8.3799722070e+01\npm_deg = 61.5\nother.pm_deg = 3\n"
    assert read_figures(log) == {"snr_noise_db": pytest.approx(83.7997), "pm_deg": 61.5}
