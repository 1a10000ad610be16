import json
from dataclasses import asdict, dataclass, field, fields, replace

import numpy as np
from scipy import signal

from calgray import measure

COMPARATORS = 31
SEGMENTS = 32
MID_SCALE = 1.3                  # V, the origin of the coupling fit's level
GRAY = [code ^ (code >> 1) for code in range(SEGMENTS)]

# error terms, each switched on or off as a whole
TERMS = ("ladder", "coupling", "kickback", "input", "preamp", "offset", "noise", "metastability")

# sine of the SNDR figure: near Nyquist, coherent, 15.5 LSB about the middle
# of the reference pins (-0.27 dBFS), so that offsets do not clip it
SAMPLES = 4096
CYCLES = 1951
AMPLITUDE_LSB = 15.5
DRAWS = 16


# PARAMETERS

@dataclass(frozen=True)
class Ladder:
    vrefn: float                 # V, at the pins
    vrefp: float
    taps: np.ndarray             # V, taps 1..31, input at mid-scale, latches in reset
    segment_resistance: float    # Ohm
    source_resistance: float     # Ohm, behind each reference pin
    slope_coupling: np.ndarray   # (3, 31): s, s/V, s/V^2, tap deviation per V/s of input slope, in powers of x
    level_coupling: np.ndarray   # V/V, per V of input x away from mid-scale
    coupling_constant: np.ndarray  # V


@dataclass(frozen=True)
class Input:
    source_resistance: float     # Ohm
    levels: np.ndarray           # V
    capacitance: np.ndarray      # F at the vin pin, at those levels


@dataclass(frozen=True)
class Preamp:
    gain: float                  # V/V, differential, at balance
    poles: tuple                 # Hz
    transfer_input: np.ndarray   # V, vin - vtap, rising
    transfer_output: np.ndarray  # V, outp - outn at DC


@dataclass(frozen=True)
class Latch:
    tau: float                   # s, regeneration time constant
    reference_overdrive: float   # V, input-referred
    reference_time: float        # s, decision time at that overdrive after the sampling edge
    deadline: float              # s, sampling edge to clk_late falling


@dataclass(frozen=True)
class Comparator:
    offset_nominal: tuple        # V, mismatch-free, at taps 1 and 31
    offset_sigma: float          # V
    noise: float                 # V rms, input-referred, an estimate from .noise
    kick_above: float            # C drawn from the tap by one slice in the window, input above its tap
    kick_balanced: float
    kick_below: float
    kick_window: float           # s, sampling edge to the decision
    input_kick_above: float      # C drawn from vin by one slice in the window
    input_kick_balanced: float
    input_kick_below: float


@dataclass(frozen=True)
class Parameters:
    ladder: Ladder
    input: Input
    preamp: Preamp
    latch: Latch
    comparator: Comparator
    period: float = 2.5e-9
    terms: frozenset = field(default_factory=lambda: frozenset(TERMS))

    def __post_init__(self):
        unknown = set(self.terms) - set(TERMS)
        if unknown:
            raise ValueError(f"unknown error terms: {', '.join(sorted(unknown))}")
        if np.shape(self.ladder.taps) != (COMPARATORS,):
            raise ValueError(f"expected {COMPARATORS} taps, got shape {np.shape(self.ladder.taps)}")
        if not self.ladder.vrefp > self.ladder.vrefn:
            raise ValueError("vrefp must be above vrefn")
        if not np.all(np.diff(self.preamp.transfer_input) > 0):
            raise ValueError("the preamp's transfer must be given at rising inputs")

    @property
    def lsb(self):
        return (self.ladder.vrefp - self.ladder.vrefn) / SEGMENTS

    def save(self, path):
        """Write every figure to a JSON file, arrays as lists."""
        def plain(value):
            if isinstance(value, dict):
                return {key: plain(item) for key, item in value.items()}
            if isinstance(value, (np.ndarray, tuple, list)):
                return np.asarray(value, dtype=float).tolist()
            return value
        content = plain({part.name: asdict(getattr(self, part.name)) for part in fields(self)
                         if part.name not in ("period", "terms")})
        content["period"] = self.period
        content["terms"] = sorted(self.terms)
        path.write_text(json.dumps(content, indent=1))

    @classmethod
    def load(cls, path):
        content = json.loads(path.read_text())
        parts = {"ladder": Ladder, "input": Input, "preamp": Preamp, "latch": Latch, "comparator": Comparator}
        values = {name: kind(**{key: np.asarray(item) if isinstance(item, list) else item
                                for key, item in content[name].items()})
                  for name, kind in parts.items()}
        values["preamp"] = replace(values["preamp"], poles=tuple(values["preamp"].poles))
        values["comparator"] = replace(values["comparator"], offset_nominal=tuple(values["comparator"].offset_nominal))
        return cls(**values, period=content["period"], terms=frozenset(content["terms"]))

    def only(self, *terms):
        return replace(self, terms=frozenset(terms))

    def without(self, *terms):
        return replace(self, terms=self.terms - set(terms))


# LADDER

def ideal_taps(parameters):
    ladder = parameters.ladder
    return ladder.vrefn + parameters.lsb * np.arange(1, SEGMENTS)


def taps(parameters):
    """Static taps of the loaded ladder, or the ideal ones (Calgray architecture, Budgets: static ladder errors)."""
    if "ladder" in parameters.terms:
        return np.asarray(parameters.ladder.taps, dtype=float)
    return ideal_taps(parameters)


def coupling(parameters, level, slope):
    """Tap deviation at the sampling edge, driven through the input pairs by the input.

    deviation_k = (a0_k + a1_k x + a2_k x^2) dv/dt + b_k x + c_k with x = v - 1.3 V,
    fitted on a transient of the array under a near-Nyquist sine (Calgray
    architecture, Budgets: dynamic tap error). The slope's coefficient follows
    the level because the pairs steer with it.
    """
    ladder = parameters.ladder
    offset = np.asarray(level, dtype=float)[..., None] - MID_SCALE
    slope = np.asarray(slope, dtype=float)[..., None]
    if "coupling" not in parameters.terms:
        return np.zeros(offset.shape[:-1] + (COMPARATORS,))
    a0, a1, a2 = ladder.slope_coupling
    return (a0 + a1 * offset + a2 * offset ** 2) * slope + ladder.level_coupling * offset + ladder.coupling_constant


def ladder_impedance(ladder):
    """Z[k, j]: voltage at tap k per ampere drawn from tap j, with each pin behind its source resistance."""
    nodes = SEGMENTS + 1
    segment = 1 / ladder.segment_resistance
    conductance = np.zeros((nodes, nodes))
    for index in range(SEGMENTS):
        conductance[index:index + 2, index:index + 2] += [[segment, -segment], [-segment, segment]]
    conductance[0, 0] += 1 / ladder.source_resistance
    conductance[-1, -1] += 1 / ladder.source_resistance
    return np.linalg.inv(conductance)[1:-1, 1:-1]


def kick_charge(steering, above, balanced, below):
    """Charge one slice draws at its edge, from its preamp's steering s (-1 below, 0 balanced, +1 above).

    Q = Q_bal + s (Q_above - Q_below)/2 + s^2 ((Q_above + Q_below)/2 - Q_bal) passes
    through the three measured charges.
    """
    steering = np.asarray(steering, dtype=float)
    return balanced + steering * (above - below) / 2 + steering ** 2 * ((above + below) / 2 - balanced)


def kickback(parameters, steering):
    """Shift of every tap while the latches decide, from the charge each slice draws at its edge.

    Slice j draws Q_j from its tap over the window, and the ladder turns the
    currents Q_j/window into shift_k = -sum_j Z[k, j] Q_j / window, the mean
    over the window whatever the taps' capacitance (Design review, DR20 and DR21).
    """
    steering = np.asarray(steering, dtype=float)
    if "kickback" not in parameters.terms:
        return np.zeros(steering.shape)
    comparator = parameters.comparator
    charge = kick_charge(steering, comparator.kick_above, comparator.kick_balanced, comparator.kick_below)
    return -(charge / comparator.kick_window) @ ladder_impedance(parameters.ladder).T


def input_kickback(parameters, steering):
    """Shift of the vin pin while the latches decide: every slice draws Q_j from vin
    at its edge, and the source resistance turns the sum into -R sum_j Q_j / window."""
    steering = np.asarray(steering, dtype=float)
    if "kickback" not in parameters.terms:
        return np.zeros(steering.shape[:-1])
    comparator = parameters.comparator
    charge = kick_charge(steering, comparator.input_kick_above, comparator.input_kick_balanced,
                         comparator.input_kick_below)
    return -parameters.input.source_resistance * charge.sum(axis=-1) / comparator.kick_window


# INPUT

def input_capacitance(parameters, level):
    data = parameters.input
    return np.interp(level, data.levels, data.capacitance)


def pin_voltage(parameters, source, step):
    """vin at the array's pin: R C(v) dv/dt = vs - v, the 50 Ohm source against the
    input capacitance, which depends on the level as the pairs steer (Calgray
    architecture, Budgets: signal-dependent delay).

    Each step holds C at its starting level and solves the linear equation exactly,
    with the source at the step's middle.
    """
    source = np.asarray(source, dtype=float)
    if "input" not in parameters.terms:
        return source.copy()
    resistance = parameters.input.source_resistance
    middle = np.empty_like(source)
    middle[:-1] = 0.5 * (source[:-1] + source[1:])
    middle[-1] = source[-1]
    levels = np.asarray(parameters.input.levels, dtype=float)
    capacitance = np.asarray(parameters.input.capacitance, dtype=float)
    pin = np.empty_like(source)
    level = float(source[0])
    for index in range(source.size):
        pin[index] = level
        decay = np.exp(-step / (resistance * float(np.interp(level, levels, capacitance))))
        level = middle[index] + (level - middle[index]) * decay
    return pin


# PREAMPLIFIER

def transfer(parameters, difference):
    """The pair's DC transfer, outp - outn against vin - vtap, flat past the measured range."""
    preamp = parameters.preamp
    return np.interp(difference, preamp.transfer_input, preamp.transfer_output)


def steering(parameters, difference):
    """How far each pair is steered, -1 to +1, from its DC transfer."""
    output = transfer(parameters, difference)
    return output / np.max(np.abs(parameters.preamp.transfer_output))


def preamp_filter(parameters, step):
    """Two real poles of unit DC gain, each y[n] = a y[n-1] + (1 - a)(x[n] + x[n-1])/2, a = exp(-2 pi p dt).

    Averaging the input over the step keeps each pole's delay at 1/(2 pi p)
    rather than half a step short of it.
    """
    b, a = np.array([1.0]), np.array([1.0])
    for pole in parameters.preamp.poles:
        decay = np.exp(-2 * np.pi * pole * step)
        b, a = np.polymul(b, [(1 - decay) / 2, (1 - decay) / 2]), np.polymul(a, [1, -decay])
    return b, a


def preamp(parameters, difference, step):
    """Input-referred overdrive that the latch sees: the DC transfer, then the two poles.

    The pair saturates before its load's poles, so a large step of the input
    leaves the output pinned and a fast input crosses a tap late by a time that
    depends on its slope and on the overdrive it came from (Calgray architecture,
    Budgets: signal-dependent delay of the preamp poles). Time runs along the last axis.
    """
    difference = np.asarray(difference, dtype=float)
    if "preamp" not in parameters.terms:
        return difference
    output = transfer(parameters, difference)
    b, a = preamp_filter(parameters, step)
    initial = signal.lfilter_zi(b, a) * output[..., :1]
    filtered, _ = signal.lfilter(b, a, output, axis=-1, zi=initial)
    return filtered / parameters.preamp.gain


# COMPARATORS

def offsets(parameters, rng=None):
    """Mismatch-free offset, straight between taps 1 and 31, plus a draw of the offset sigma."""
    nominal = np.interp(np.arange(1, SEGMENTS), [1, COMPARATORS], parameters.comparator.offset_nominal)
    if "offset" not in parameters.terms:
        return np.zeros(COMPARATORS)
    if rng is None:
        return nominal
    return nominal + parameters.comparator.offset_sigma * rng.standard_normal(COMPARATORS)


def metastable_window(parameters):
    """Overdrive below which a latch has not decided by clk_late.

    Decision time is t_ref + tau ln(v_ref / v), so the window is
    v_ref exp(-(t_deadline - t_ref) / tau).
    """
    if "metastability" not in parameters.terms:
        return 0.0
    latch = parameters.latch
    return latch.reference_overdrive * np.exp(-(latch.deadline - latch.reference_time) / latch.tau)


def thermometer(parameters, overdrive):
    """t_k of every comparator; an undecided latch reads as one, the technique's rule."""
    return overdrive >= -metastable_window(parameters)


def decode(thermometer_code):
    """Line k rises for t_(k-1) t_k not t_(k+1) and pulls its Gray word on the bit lines.

    Two lines at once give the OR of their words, no line gives zero, as in the ROM.
    """
    code = np.asarray(thermometer_code, dtype=bool)
    ones = np.ones(code.shape[:-1] + (2,), dtype=bool)
    padded = np.concatenate([ones, code, np.zeros(code.shape[:-1] + (1,), dtype=bool)], axis=-1)
    lines = padded[..., :-2] & padded[..., 1:-1] & ~padded[..., 2:]
    gray = np.bitwise_or.reduce(np.where(lines, np.array(GRAY), 0), axis=-1)
    bits = (gray[..., None] >> np.arange(measure.BITS - 1, -1, -1)) & 1
    return measure.gray_to_binary(bits, order="msb_first")


# CONVERSION

@dataclass(frozen=True)
class Tracked:
    """The pin's level and slope at every sampling instant, and the pin on the model's time grid."""
    pin: np.ndarray
    step: float
    instants: np.ndarray         # indices into pin
    level: np.ndarray
    slope: np.ndarray


def track(parameters, source, samples, warmup=8, oversampling=64):
    """The input at the pin for `samples` conversions of the source vs(t), sampled at t = n * period.

    source is a function of time in seconds; the warm-up lets the input and
    the preamp settle before the first sample.
    """
    step = parameters.period / oversampling
    times = (np.arange((samples + warmup) * oversampling) - warmup * oversampling) * step
    pin = pin_voltage(parameters, source(times), step)
    slope = np.gradient(pin, step)
    instants = np.arange(warmup, warmup + samples) * oversampling
    return Tracked(pin, step, instants, pin[instants], slope[instants])


def decide(parameters, tracked, rng=None, noise=True):
    """Codes of the tracked input. rng draws the offsets and, with noise, the
    comparator noise of every conversion; without rng the offsets are the
    mismatch-free ones and there is no noise."""
    comparator_offsets = offsets(parameters, rng)
    difference = tracked.pin[None, :] - (taps(parameters) + comparator_offsets)[:, None]
    overdrive = preamp(parameters, difference, tracked.step)[:, tracked.instants].T
    overdrive = overdrive - coupling(parameters, tracked.level, tracked.slope)
    pairs = steering(parameters, difference[:, tracked.instants].T)
    overdrive = overdrive - kickback(parameters, pairs) + input_kickback(parameters, pairs)[..., None]
    if noise and rng is not None and "noise" in parameters.terms:
        overdrive = overdrive - parameters.comparator.noise * rng.standard_normal(overdrive.shape)
    return decode(thermometer(parameters, overdrive))


def convert(parameters, source, samples, rng=None, noise=True):
    return decide(parameters, track(parameters, source, samples), rng, noise)


def static_codes(parameters, levels, comparator_offsets=None):
    """Codes of DC inputs, with the mismatch-free offsets unless others are given."""
    levels = np.asarray(levels, dtype=float)
    if comparator_offsets is None:
        comparator_offsets = offsets(parameters)
    difference = levels[..., None] - (taps(parameters) + comparator_offsets)
    overdrive = (transfer(parameters, difference) / parameters.preamp.gain
                 if "preamp" in parameters.terms else difference)
    overdrive = overdrive - coupling(parameters, levels, np.zeros_like(levels))
    pairs = steering(parameters, difference)
    overdrive = overdrive - kickback(parameters, pairs) + input_kickback(parameters, pairs)[..., None]
    return decode(thermometer(parameters, overdrive))


def transitions(parameters, resolution=1e-7):
    """Input level of every code transition k-1 to k, k = 1..31, of a DC input, by bisection."""
    codes = np.arange(1, SEGMENTS)
    low = ideal_taps(parameters) - 4 * parameters.lsb
    high = ideal_taps(parameters) + 4 * parameters.lsb
    if np.any(static_codes(parameters, low) >= codes) or np.any(static_codes(parameters, high) < codes):
        raise ValueError("a transition lies more than 4 LSB from its ideal tap")
    while np.max(high - low) > resolution:
        middle = 0.5 * (low + high)
        above = static_codes(parameters, middle) >= codes
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return 0.5 * (low + high)


# SNDR

def sine_source(parameters, cycles=CYCLES, samples=SAMPLES, amplitude=AMPLITUDE_LSB):
    """A coherent sine of `amplitude` LSB about the middle of the reference pins."""
    frequency = cycles / (samples * parameters.period)
    centre = 0.5 * (parameters.ladder.vrefn + parameters.ladder.vrefp)
    return lambda time: centre + amplitude * parameters.lsb * np.sin(2 * np.pi * frequency * time)


def sine_codes(parameters, seed=None, cycles=CYCLES, samples=SAMPLES, amplitude=AMPLITUDE_LSB, tracked=None):
    rng = None if seed is None else np.random.default_rng(seed)
    if tracked is None:
        tracked = track(parameters, sine_source(parameters, cycles, samples, amplitude), samples)
    return decide(parameters, tracked, rng)


def sndr(parameters, draws=DRAWS, cycles=CYCLES, samples=SAMPLES, amplitude=AMPLITUDE_LSB):
    """SNDR in dB of the near-Nyquist sine for the fixed seeds 1..draws."""
    tracked = track(parameters, sine_source(parameters, cycles, samples, amplitude), samples)
    return np.array([measure.sndr(sine_codes(parameters, seed, cycles, samples, amplitude, tracked), cycles)
                     for seed in range(1, draws + 1)])


def budget(parameters, seed=1, cycles=CYCLES, samples=SAMPLES, amplitude=AMPLITUDE_LSB):
    """Noise of each term alone over the ideal quantisation, in LSB squared.

    Each term's noise is referred to the ideal converter's carrier, so a term
    that shrinks the signal counts as much as one that adds noise. Returns the
    quantisation noise of the ideal converter and a dictionary of the excess
    that each term adds with every other term off.
    """
    carrier, quantisation = measure.sine_powers(sine_codes(parameters.only(), seed, cycles, samples, amplitude),
                                                cycles)

    def noise_power(terms):
        codes = sine_codes(parameters.only(*terms), seed, cycles, samples, amplitude)
        return carrier / 10 ** (measure.sndr(codes, cycles) / 10)

    return quantisation, {term: noise_power((term,)) - quantisation for term in sorted(parameters.terms)}
