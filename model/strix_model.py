"""Strix behavioural model

The second-order CIFB loop in the leaky-integrator form of the anti-windup
paper (section 2), with states in units of the full-scale step per cycle.
Time runs in clock periods. The first state x1 is in units of u1 (the first
integrator's change over one period at full DAC1 current), the second state
x2 in units of u2 (the second integrator's change over one period with the
first state at one unit).
"""

from dataclasses import dataclass, field

import numpy as np

FULL_SCALE = 4e-6
CLOCK_HZ = 1.024e6


def modulate(u, k1=1.0, k2=1.0, k3=1.5, state=(0.0, 0.0), gain=np.inf,
             limit1=np.inf, limit2=np.inf):
    """Bitstream (0/1) of the ideal loop for inputs u in full-scale units, one per cycle.

    gain is the first OTA's DC gain A0; limit1 and limit2 clip the states.
    """
    alpha = gain / (1.0 + gain) if np.isfinite(gain) else 1.0
    leak = 1.0 / (1.0 + gain) if np.isfinite(gain) else 0.0
    x1, x2 = state
    bits = np.empty(len(u), dtype=np.int8)
    for n, value in enumerate(u):
        # decide on the second state, then integrate over the period
        bit = 1 if x2 > 0 else 0
        feedback = 2 * bit - 1
        bits[n] = bit

        # the first state ramps through the period, so the second sees its mean
        step = alpha * k1 * (value - feedback)
        x2 = x2 + k2 * (x1 + step / 2) - k3 * feedback
        x1 = (1 - leak) * x1 + step
        x1 = min(max(x1, -limit1), limit1)
        x2 = min(max(x2, -limit2), limit2)
    return bits


@dataclass
class Curve:
    """A measured odd curve: y at x, both in model units, x ascending."""

    x: np.ndarray
    y: np.ndarray

    def __post_init__(self):
        self.x = np.asarray(self.x, dtype=float)
        self.y = np.asarray(self.y, dtype=float)
        if self.x.ndim != 1 or self.x.shape != self.y.shape or len(self.x) < 3:
            raise ValueError("a curve needs matching x and y of three points or more")
        if not (np.all(np.isfinite(self.x)) and np.all(np.isfinite(self.y))):
            raise ValueError("a curve holds values that are not numbers")
        if np.any(np.diff(self.x) <= 0):
            raise ValueError("a curve's x must rise")

    def __call__(self, value):
        return np.interp(value, self.x, self.y)

    def slope_at_zero(self):
        return float(np.interp(0.0, self.x[1:] / 2 + self.x[:-1] / 2, np.diff(self.y) / np.diff(self.x)))


def linear_curve(slope=1.0, span=50.0):
    return Curve(np.array([-span, 0.0, span]), np.array([-slope * span, 0.0, slope * span]))


def zero_curve(span=50.0):
    return Curve(np.array([-span, 0.0, span]), np.zeros(3))


@dataclass
class NoiseSpectrum:
    """One-sided current noise density white + corner / f, in A^2/Hz, referred to I_d."""

    white: float = 0.0
    flicker: float = 0.0

    def density(self, frequency):
        return self.white + self.flicker / frequency

    def band_power(self, low, high):
        return self.white * (high - low) + self.flicker * np.log(high / low)

    @classmethod
    def from_bands(cls, low_band, high_band, rms_low, rms_high):
        """The white and 1/f parts that give rms_low over low_band and rms_high over high_band."""
        (f1, f2), (f3, f4) = low_band, high_band
        matrix = np.array([[f2 - f1, np.log(f2 / f1)], [f4 - f3, np.log(f4 / f3)]])
        white, flicker = np.linalg.solve(matrix, np.array([rms_low ** 2, rms_high ** 2]))
        # a part that fits below zero is taken as absent, and the other refitted
        if white < 0:
            white, flicker = 0.0, (rms_low ** 2 + rms_high ** 2) / np.log(f4 / f1 * f2 / f3)
        if flicker < 0:
            white, flicker = (rms_low ** 2 + rms_high ** 2) / (f2 - f1 + f4 - f3), 0.0
        return cls(float(white), float(flicker))


def shaped_noise(spectrum, cycles, seed, clock_hz=CLOCK_HZ):
    """A seeded sequence of cycle means whose one-sided density is the spectrum's, in A."""
    rng = np.random.default_rng(seed)
    frequency = np.fft.rfftfreq(cycles, 1 / clock_hz)
    density = np.zeros_like(frequency)
    density[1:] = spectrum.density(frequency[1:])
    scale = np.sqrt(density * clock_hz * cycles / 2)
    phasor = (rng.standard_normal(len(frequency)) + 1j * rng.standard_normal(len(frequency))) / np.sqrt(2)
    return np.fft.irfft(scale * phasor, n=cycles)


@dataclass
class Parameters:
    """Block figures of one corner, in model units unless named otherwise."""

    k1: float = 1.0
    k2: float = 1.0
    k3: float = 1.5
    delay_up: float = 0.0           # DAC edge after the decision, in periods, bit 0 to 1
    delay_down: float = 0.0         # the same for bit 1 to 0
    ota1_gain: float = np.inf       # A0
    dac_one: float = 1.0            # DAC1's differential level at bit 1, in units of its mean
    dac_zero: float = 1.0           # its magnitude at bit 0
    dac_gain: float = 1.0           # DAC1's mean level over the nominal full scale
    ota2: Curve = field(default_factory=linear_curve)       # second OTA, x2 per period against x1
    clamp: Curve = field(default_factory=zero_curve)        # injection against x1, restoring, input units
    limiter: Curve = field(default_factory=zero_curve)      # limiter against x2, restoring, x2 per period
    offset: float = 0.0             # comparator threshold, x2 units
    hysteresis: float = 0.0         # threshold moves by half of it towards the last bit
    floor_noise: NoiseSpectrum = field(default_factory=NoiseSpectrum)
    dac_noise: NoiseSpectrum = field(default_factory=NoiseSpectrum)
    substeps: int = 4
    delay_levels: list = field(default_factory=list)   # comparator overdrive, x2 units, rising
    delay_extra: list = field(default_factory=list)    # delay beyond delay_up and delay_down there, periods
    limit2: float = np.inf          # a hard second-state limit, x2 units
    hold2: str = "none"             # what the second integrator does while the first is clamped
    hold_above: float = 5.0         # first state, x1 units, beyond which the second integrator is held
    hold_level: float = 1.0         # the level "reset" holds the second state at, x2 units, on the clamp's side
    hold_release: str = "clamp"     # "clamp": when the flag falls; "opposite": at the first opposite bit after it


def ideal_parameters():
    return Parameters()


CURVES = ("ota2", "clamp", "limiter")
SPECTRA = ("floor_noise", "dac_noise")
OPTIONS = ("substeps", "limit2", "hold2", "hold_above", "hold_level", "hold_release")


def parameters_to_record(params):
    """Parameters as plain numbers and lists, for a JSON file."""
    record = {}
    for name, value in vars(params).items():
        if name in OPTIONS:
            continue
        if name in CURVES:
            record[name] = {"x": value.x.tolist(), "y": value.y.tolist()}
        elif name in SPECTRA:
            record[name] = {"white": value.white, "flicker": value.flicker}
        elif isinstance(value, np.ndarray):
            record[name] = value.tolist()
        else:
            record[name] = None if isinstance(value, float) and np.isinf(value) else value
    return record


def parameters_from_record(record):
    """Parameters from parameters_to_record's output, the model's options at their defaults; an unknown name fails."""
    known = set(vars(Parameters())) - set(OPTIONS)
    unknown = set(record) - known
    if unknown:
        raise ValueError(f"unknown parameters: {', '.join(sorted(unknown))}")
    values = {}
    for name, value in record.items():
        if name in CURVES:
            values[name] = Curve(value["x"], value["y"])
        elif name in SPECTRA:
            values[name] = NoiseSpectrum(float(value["white"]), float(value["flicker"]))
        elif value is None:
            values[name] = np.inf
        else:
            values[name] = value
    return Parameters(**values)


def _implicit_table(curve, step, alpha, leak):
    """x against rhs for x (1 + step leak) + step alpha curve(x) = rhs, a rising line through the table."""
    x = curve.x
    rhs = x * (1 + step * leak) + step * alpha * curve.y
    if np.any(np.diff(rhs) <= 0):
        raise ValueError("a restoring curve must not fall")
    return rhs, x


HOLD_MODES = ("none", "hold", "reset", "cut")
RELEASES = ("clamp", "opposite")


def decision_delay(params, overdrive, rising):
    """Edge delay in periods for a decision this far past the threshold (x2 units).

    The extra delay is interpolated in the log of the overdrive and held at
    the ends of the measured span; the total stays under half a period.
    """
    base = np.where(rising, params.delay_up, params.delay_down)
    if len(params.delay_levels) == 0:
        return base
    levels = np.log(np.asarray(params.delay_levels, dtype=float))
    extra = np.interp(np.log(np.maximum(np.abs(overdrive), 1e-12)), levels, np.asarray(params.delay_extra, dtype=float))
    return np.minimum(base + extra, 0.5)


def simulate(params, inputs, cycles_settle=0, state=(0.0, 0.0), noise_seed=None, last_bit=False, trace=False):
    """Bits (0/1) of the loop for each row of inputs (full-scale units, one value per cycle).

    inputs has shape (runs, cycles); every run shares the noise sequences. The
    first cycles_settle cycles run on the first input value and are dropped.
    state holds both starting states, each one value or one a run. With
    trace, also both states at each decision.
    """
    if params.hold2 not in HOLD_MODES or params.hold_release not in RELEASES:
        raise ValueError(f"unknown hold mode {params.hold2!r} or release {params.hold_release!r}")
    if len(params.delay_levels) != len(params.delay_extra) or np.any(np.diff(params.delay_levels) <= 0):
        raise ValueError("delay levels must rise, one extra delay each")
    inputs = np.atleast_2d(np.asarray(inputs, dtype=float))
    runs, cycles = inputs.shape
    total = cycles + cycles_settle
    drive = np.concatenate([np.repeat(inputs[:, :1], cycles_settle, axis=1), inputs], axis=1)

    # input scaled to DAC1's own level
    drive = drive / params.dac_gain

    # noise from .noise, as additive floor and DAC1 gain noise
    if noise_seed is None:
        floor = np.zeros(total)
        gain_noise = np.zeros(total)
    else:
        level = FULL_SCALE * params.dac_gain
        floor = shaped_noise(params.floor_noise, total, noise_seed) / level
        gain_noise = shaped_noise(params.dac_noise, total, noise_seed + 1) / level

    # leaky integrator: H(s) = alpha fs / (s + gamma)
    a0 = params.ota1_gain
    alpha = a0 / (1 + a0) if np.isfinite(a0) else 1.0
    leak = 1 / (1 + a0) if np.isfinite(a0) else 0.0
    gain1 = alpha * params.k1

    # implicit steps through the clamp and the limiter, which are stiff
    h = 1.0 / params.substeps
    clamp_rhs, clamp_x = _implicit_table(params.clamp, h, gain1, leak)
    limit_rhs, limit_x = _implicit_table(params.limiter, h, 1.0, 0.0)

    x1 = np.broadcast_to(np.asarray(state[0], dtype=float), (runs,)).copy()
    x2 = np.broadcast_to(np.asarray(state[1], dtype=float), (runs,)).copy()
    bit = np.full(runs, bool(last_bit))
    held = np.zeros(runs, dtype=bool)
    side = np.ones(runs)
    bits = np.empty((runs, total), dtype=np.int8)
    states = np.empty((2, runs, total))

    for n in range(total):
        # flag the first state at the decision, and hold the second integrator from it
        if params.hold2 != "none":
            clamped = np.abs(x1) >= params.hold_above
            starting = clamped & ~held
            side = np.where(starting, np.sign(x1), side)
            if params.hold_release == "clamp":
                held = clamped
            else:
                held = held | clamped
            if params.hold2 == "reset":
                x2 = np.where(held, params.hold_level * side, x2)

        # decide on the second state, the threshold moved towards the last bit
        states[:, :, n] = x1, x2
        threshold = params.offset - np.where(bit, 0.5, -0.5) * params.hysteresis
        new_bit = x2 > threshold
        if params.hold2 == "reset":
            new_bit = np.where(held, side > 0, new_bit)
        bits[:, n] = new_bit

        # release at the first bit against the clamp's side, once the clamp has let go
        if params.hold2 != "none" and params.hold_release == "opposite":
            opposite = new_bit != (side > 0)
            held = held & ~(opposite & ~clamped)

        # DAC levels, DAC1's with its gain noise
        scale = 1 + gain_noise[n]
        old_dac1 = np.where(bit, params.dac_one, -params.dac_zero) * scale
        new_dac1 = np.where(new_bit, params.dac_one, -params.dac_zero) * scale
        old_dac2 = np.where(bit, 1.0, -1.0)
        new_dac2 = np.where(new_bit, 1.0, -1.0)

        # the old bit drives both DACs until the latch settles: its charge lands at the edge
        # The delay grows as the decision's overdrive falls.
        delay = np.where(new_bit != bit, decision_delay(params, x2 - threshold, new_bit), 0.0)
        x1 = x1 - gain1 * delay * (old_dac1 - new_dac1)
        free2 = ~held if params.hold2 in ("hold", "reset") else np.ones(runs, dtype=bool)
        x2 = x2 - np.where(free2, params.k3 * delay * (old_dac2 - new_dac2), 0.0)

        # integrate the period on the new bit
        # A held second integrator sees neither OTA2 nor DAC2; a cut one loses only OTA2.
        ota2_on = ~held if params.hold2 != "none" else np.ones(runs, dtype=bool)
        drive_now = drive[:, n] + floor[n] - new_dac1
        for _ in range(params.substeps):
            x1_next = np.interp(x1 + h * gain1 * drive_now, clamp_rhs, clamp_x)
            ota2 = np.where(ota2_on, (params.ota2(x1) + params.ota2(x1_next)) / 2, 0.0)
            dac2 = np.where(free2, params.k3 * new_dac2, 0.0)
            x2 = np.interp(x2 + h * (params.k2 * ota2 - dac2), limit_rhs, limit_x)
            x2 = np.clip(x2, -params.limit2, params.limit2)
            x1 = x1_next
        bit = new_bit

    if trace:
        return bits[:, cycles_settle:], states[:, :, cycles_settle:]
    return bits[:, cycles_settle:]


def overlap(start, stop, first, last):
    """Length of [start, stop) inside [first, last), elementwise."""
    return np.clip(np.minimum(stop, last) - np.maximum(start, first), 0.0, None)


def tone_with_bursts(cycles, tone_bin, amplitude, burst_level=0.0, first=0, every=0, length=0.0,
                     delay=0.0, clip=None):
    """Cycle means of a tone replaced by bursts, in full-scale units, delayed by delay cycles.

    The tone completes tone_bin periods over the record. Each burst lasts
    length cycles from cycle first, then every cycles. With clip the input is
    clipped to +-clip, as an ideal converter represents it.
    """
    start = np.arange(cycles) - delay
    middle = start + 0.5
    signal = amplitude * np.sin(2 * np.pi * tone_bin * middle / cycles)
    if clip is not None:
        signal = np.clip(signal, -clip, clip)
    if every > 0 and length > 0:
        level = burst_level if clip is None else float(np.clip(burst_level, -clip, clip))
        covered = np.zeros(cycles)
        for burst_start in range(first, cycles, every):
            covered += overlap(start, start + 1, burst_start, burst_start + length)
        signal = signal * (1 - covered) + level * covered
    return signal


# the step bench's record, cycles counted from the clock's first rising edge
STEP_RELEASE = 4            # the integrators leave reset at this rising edge
STEP_CYCLE = 26             # the first run's step lands 20 ns after this rising edge
STEP_OFFSET = 20e-9 * CLOCK_HZ
STEP_LENGTH = 20e-6 * CLOCK_HZ
STEP_HIGH = 3.0
STEP_LOW = 0.5
STEP_LAST = 148             # last cycle the bench records
STEP_AFTER = 21             # the first whole cycle at the low level follows the step by this many


def step_inputs(step_cycle):
    """Cycle means of the step bench's input from the release on, in full-scale units."""
    start = np.arange(STEP_RELEASE, STEP_LAST + 1, dtype=float)
    rise = step_cycle + STEP_OFFSET
    fall = rise + STEP_LENGTH
    high = overlap(start, start + 1, rise, fall)
    low = overlap(start, start + 1, fall, np.inf)
    return STEP_HIGH * high + STEP_LOW * low


def step_record(params, **options):
    """Bits of both step runs from cycle 0 (zeros before the release) and their step cycles.

    The second run's step lands in the latest of cycles 23 to 25 whose bit
    differs from cycle 26's, or in cycle 22, as the bench chooses it.
    """
    def run(step_cycle):
        bits = simulate(params, step_inputs(step_cycle)[None, :], **options)[0]
        return np.concatenate([np.zeros(STEP_RELEASE, dtype=np.int8), bits])

    first = run(STEP_CYCLE)
    second_cycle = 22
    for cycle in (23, 24, 25):
        if first[cycle] != first[STEP_CYCLE]:
            second_cycle = cycle
    return [(STEP_CYCLE, first), (second_cycle, run(second_cycle))]


def step_recovery(params, allowance, steady_run, **options):
    """Recovery cycles of the step record, the larger of both runs, and each run's (landing, recovery)."""
    from strixlib.bitstream import MeasureError, recovery_cycles

    runs = []
    for step_cycle, bits in step_record(params, **options):
        tail = bits[step_cycle + STEP_AFTER:]
        runs.append((int(bits[step_cycle]), recovery_cycles(tail, (1 + STEP_LOW) / 2, allowance, steady_run)))
    if sorted(landing for landing, _ in runs) != [0, 1]:
        raise MeasureError("both steps landed in cycles of the same bit")
    return max(recovery for _, recovery in runs), runs


# the tone bench's record, cycles counted from the clock's first rising edge
TONE_RELEASE = 4
TONE_FIRST = 70             # first recorded cycle, after 64 cycles of settling from cycle 6
TONE_RECORD = 4096
TONE_BIN = 7
TONE_DBFS = -3.0
TONE_STARTS = 8


def tone_inputs(phase=0.0):
    """Cycle means of the tone bench's input from the release on, the tone advanced by phase (in periods)."""
    cycle = np.arange(TONE_RELEASE, TONE_FIRST + TONE_RECORD, dtype=float)
    amplitude = 10 ** (TONE_DBFS / 20)
    return amplitude * np.sin(2 * np.pi * (TONE_BIN * (cycle + 0.5) / TONE_RECORD + phase))


def tone_starts(count=TONE_STARTS):
    """Tone phases and starting states; the first is the bench's own, zero phase from zero states."""
    index = np.arange(count)
    phase = index / count
    x1 = np.where(index == 0, 0.0, -1 + 2 * ((index * 0.618034) % 1))
    x2 = np.where(index == 0, 0.0, -2 + 4 * ((index * 0.381966) % 1))
    return phase, x1, x2


def tone_record_sndr(params, count=TONE_STARTS):
    """SNDR of the tone bench's record, without noise, from each start of tone_starts."""
    from model.measure import record_sndr_db, to_levels

    phase, x1, x2 = tone_starts(count)
    inputs = np.vstack([tone_inputs(value) for value in phase])
    bits = simulate(params, inputs, state=(x1, x2))[:, TONE_FIRST - TONE_RELEASE:]
    return np.array([record_sndr_db(to_levels(row), TONE_BIN) for row in bits])


def tone_spread(params, count=TONE_STARTS):
    """Minimum, median and maximum of tone_record_sndr."""
    sndr = tone_record_sndr(params, count)
    return float(np.min(sndr)), float(np.median(sndr)), float(np.max(sndr))
