from typing import NamedTuple

import numpy as np
from scipy import signal

BITS = 5
CODES = 2 ** BITS


class DelayFit(NamedTuple):
    delay: float        # s, input sampled at t_sample - delay
    max_error: int      # LSB


class Linearity(NamedTuple):
    dnl: np.ndarray     # LSB, codes 1..30
    dnl_max: float
    dnl_min: float
    missing_codes: int


def _lsb(vrefn, vrefp):
    vrefn = np.asarray(vrefn, dtype=float)
    vrefp = np.asarray(vrefp, dtype=float)
    if not (np.all(np.isfinite(vrefn)) and np.all(np.isfinite(vrefp))):
        raise ValueError("vrefn and vrefp must be finite")
    if np.any(vrefp <= vrefn):
        raise ValueError("vrefp must be above vrefn")
    return vrefn, (vrefp - vrefn) / CODES


def _codes(codes, name="codes"):
    codes = np.asarray(codes)
    if codes.size == 0:
        raise ValueError(f"{name}: no codes")
    if not np.all(np.isin(codes, np.arange(CODES))):
        raise ValueError(f"{name}: values outside the integers 0..{CODES - 1}")
    return codes.astype(int)


# DECODING

def logic(voltages, vdd):
    if not vdd > 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    voltages = np.asarray(voltages, dtype=float)
    if not np.all(np.isfinite(voltages)):
        raise ValueError("logic voltages are not finite")
    return (voltages > vdd / 2).astype(int)


def gray_to_binary(gray, order):
    """Decode Gray bits along the last axis; order is 'msb_first' or 'lsb_first'."""
    if order not in ("msb_first", "lsb_first"):
        raise ValueError(f"bit order must be 'msb_first' or 'lsb_first', got {order!r}")
    gray = np.asarray(gray)
    if gray.ndim == 0 or gray.shape[-1] != BITS:
        raise ValueError(f"expected {BITS} Gray bits along the last axis, got shape {gray.shape}")
    if not np.all(np.isin(gray, (0, 1))):
        raise ValueError("Gray bits must be 0 or 1")
    if order == "lsb_first":
        gray = gray[..., ::-1]
    binary = np.bitwise_xor.accumulate(gray.astype(int), axis=-1)
    return binary @ (1 << np.arange(BITS - 1, -1, -1))


def read_codes(waves, bits, instants, vdd):
    """Codes from the outputs named in bits (q4 first) sampled at instants."""
    if len(bits) != BITS:
        raise ValueError(f"expected {BITS} output names q4..q0, got {len(bits)}")
    levels = np.stack([logic(waves.sample(name, instants), vdd) for name in bits], axis=-1)
    return gray_to_binary(levels, order="msb_first")


def ideal_code(vin, vrefn, vrefp):
    vrefn, lsb = _lsb(vrefn, vrefp)
    vin = np.asarray(vin, dtype=float)
    if not np.all(np.isfinite(vin)):
        raise ValueError("vin is not finite")
    return np.clip(np.floor((vin - vrefn) / lsb), 0, CODES - 1).astype(int)


def output_delays(waves, clock, outputs, vdd, start=0.0):
    """Earliest and latest change of the outputs after start, each timed from the rising edge of clock before it."""
    if not outputs:
        raise ValueError("no outputs to time")
    clock_edges = waves.edges(clock, vdd / 2, rising=True)
    changes = []
    for name in outputs:
        waves[name]  # refuses a missing column
        for rising in (True, False):
            try:
                changes.append(waves.edges(name, vdd / 2, rising=rising))
            except ValueError:
                pass
    changes = np.concatenate(changes) if changes else np.array([])
    changes = changes[changes > max(clock_edges[0], start)]
    if changes.size == 0:
        raise ValueError(f"no output changes after {start:.6g} s and the first rising edge of {clock}")
    latest_edge = clock_edges[np.searchsorted(clock_edges, changes) - 1]
    delays = changes - latest_edge
    return float(delays.min()), float(delays.max())


def edge_offsets(events, early_edges, late_edges, starts):
    """Time of each event from the first early edge and the first late edge after its own start."""
    events = np.asarray(events, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if events.ndim != 1 or events.size == 0:
        raise ValueError("no events to time")
    if starts.shape != events.shape:
        raise ValueError(f"{events.size} events against {starts.size} starts")
    offsets = []
    for edges in (early_edges, late_edges):
        edges = np.sort(np.asarray(edges, dtype=float))
        index = np.searchsorted(edges, starts, side="right")
        if np.any(index >= edges.size):
            raise ValueError(f"no edge after the start {starts[index >= edges.size][0]:.6g} s")
        offsets.append(events - edges[index])
    return offsets[0], offsets[1]


def window_peak(waves, names, start, stop):
    """Highest value that any named signal reaches from start to stop, and the name that reaches it.

    Among equal peaks the first name wins.
    """
    if not names:
        raise ValueError("no signals to search")
    if not stop > start:
        raise ValueError(f"empty window from {start:.6g} s to {stop:.6g} s")
    inside = (waves.time > start) & (waves.time < stop)
    peak, reached = -np.inf, None
    for name in names:
        values = np.concatenate([waves.sample(name, [start, stop]), waves[name][inside]])
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{waves.source}: {name} is not finite from {start:.6g} s to {stop:.6g} s")
        if values.max() > peak:
            peak, reached = float(values.max()), name
    return peak, reached


# STATIC FIGURES

def missing_codes(codes):
    return CODES - np.unique(_codes(codes)).size


def reversals(codes):
    codes = _codes(codes)
    if codes.ndim != 1 or codes.size < 2:
        raise ValueError("reversals need a sequence of at least two codes")
    return int(np.count_nonzero(np.diff(codes) < 0))


def max_error(codes, ideal):
    codes = _codes(codes)
    ideal = _codes(ideal, "ideal")
    if codes.shape != ideal.shape:
        raise ValueError(f"{codes.size} codes against {ideal.size} ideal codes")
    return int(np.max(np.abs(codes - ideal)))


def wake_up(codes, ideal, settled):
    """Number, from 1, of the first sample from which every code is within 1 LSB of its ideal code.

    The run must end with at least settled such samples in a row.
    """
    codes = _codes(codes)
    ideal = _codes(ideal, "ideal")
    if codes.shape != ideal.shape or codes.ndim != 1:
        raise ValueError(f"{codes.size} codes against {ideal.size} ideal codes")
    if settled < 1:
        raise ValueError(f"settled must be at least 1, got {settled}")
    wrong = np.flatnonzero(np.abs(codes - ideal) > 1)
    first = int(wrong[-1]) + 2 if wrong.size else 1
    if codes.size - first + 1 < settled:
        raise ValueError(f"the last {codes.size - first + 1} of {codes.size} codes are right, "
                         f"fewer than the {settled} that show the converter has woken")
    return first

def fit_delay(waves, vin, t_sample, codes, vrefn, vrefp, delays, criterion="max"):
    """Delay on the grid that best matches codes to the ideal code of vin at t_sample - delay.

    With criterion 'max' the worst error is minimised and the mean square
    error breaks ties, with 'mse' the other way round. Among equal scores
    the first delay of the grid wins.
    """
    if criterion not in ("max", "mse"):
        raise ValueError(f"criterion must be 'max' or 'mse', got {criterion!r}")
    codes = _codes(codes)
    t_sample = np.asarray(t_sample, dtype=float)
    if t_sample.shape != codes.shape or codes.ndim != 1:
        raise ValueError(f"{t_sample.size} sampling instants against {codes.size} codes")
    delays = np.asarray(delays, dtype=float).ravel()
    if delays.size == 0:
        raise ValueError("empty delay grid")

    ideal = ideal_code(waves.sample(vin, t_sample[None, :] - delays[:, None]), vrefn, vrefp)
    error = ideal - codes[None, :]
    worst = np.max(np.abs(error), axis=1)
    mean_square = np.mean(error.astype(float) ** 2, axis=1)
    order = np.lexsort((mean_square, worst) if criterion == "max" else (worst, mean_square))
    best = order[0]
    return DelayFit(float(delays[best]), int(worst[best]))


def dnl(trips, vrefn, vrefp):
    """DNL of codes 1..30 from the 31 trip points, trips[k] between codes k and k + 1."""
    trips = np.asarray(trips, dtype=float)
    if trips.shape != (CODES - 1,):
        raise ValueError(f"expected {CODES - 1} trip points, got shape {trips.shape}")
    bad = np.flatnonzero(~np.isfinite(trips))
    if bad.size:
        raise ValueError(f"trip points are NaN or infinite at index {', '.join(map(str, bad))}")
    _, lsb = _lsb(vrefn, vrefp)
    widths = np.diff(trips)
    values = widths / lsb - 1
    return Linearity(values, float(values.max()), float(values.min()), int(np.count_nonzero(widths <= 0)))


# DYNAMIC FIGURES

def sine_powers(codes, signal_bin=None):
    """Carrier and noise power of a coherently sampled sine, in code units squared.

    Every bin but DC and the carrier is noise, harmonics included.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 8:
        raise ValueError("SNDR needs a sequence of at least 8 codes")
    if not np.all(np.isfinite(codes)):
        raise ValueError("codes are not finite")
    _, power = signal.periodogram(codes, window="boxcar", detrend="constant", scaling="spectrum")

    if signal_bin is None:
        signal_bin = 1 + int(np.argmax(power[1:]))
    elif not 1 <= signal_bin < power.size:
        raise ValueError(f"signal bin {signal_bin} outside 1..{power.size - 1}")
    carrier = power[signal_bin]
    noise = np.sum(power[1:]) - carrier
    if not carrier > 0:
        raise ValueError("no signal in the code stream")
    return float(carrier), float(noise)


def sndr(codes, signal_bin=None):
    """SNDR in dB of a coherently sampled sine."""
    carrier, noise = sine_powers(codes, signal_bin)
    if not noise > 0:
        raise ValueError("no noise in the code stream, SNDR is unbounded")
    return float(10 * np.log10(carrier / noise))
