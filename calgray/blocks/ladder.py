import re
from dataclasses import dataclass

import numpy as np

from calgray.blocks.run import SimulationError, figures, fixture
from calgray.ladder import tap_nodes
from calgray.wrdata import read_wrdata

SEGMENTS = 32
TAPS = SEGMENTS - 1
MIDDLE_TAP = 16
CLOCK = "xdut.clk_buf"

# CLOCK AND INPUT
PERIOD = 2.5e-9
CLOCK_DELAY = 1e-9
MID_SCALE = 1.3
AMPLITUDE = 0.29
CYCLES, SAMPLES = 61, 128
INPUT_FREQUENCY = CYCLES / (SAMPLES * PERIOD)

# The first sampling edge is taken from reset with vin still at mid-scale, and
# the sine starts after it. SETTLE more edges are left out, and the fit takes
# the EDGES after them. The sampling edge (clk_buf falling) lags clk by about
# SAMPLING_DELAY, which only places the sine's start.
SETTLE = 1
EDGES = 14
SAMPLING_DELAY = 0.3e-9

# The latches pull vin down by up to 25 mV from about 50 ps after the
# sampling edge. The slope is therefore taken from a quadratic through the pin
# before the edge, from SLOPE_WINDOW before it to SLOPE_GAP before it.
SLOPE_WINDOW = 200e-12
SLOPE_GAP = 20e-12

# AC ANALYSIS
# The capacitance is read at the sine's own frequency, with a point a decade
# either side to show how far it moves. At the top of the range it falls by
# up to 30 % between 100 MHz and 1 GHz, so the frequency matters.
LEVELS = np.linspace(0.95, 1.65, 15)
FREQUENCIES = (INPUT_FREQUENCY / 10, INPUT_FREQUENCY, INPUT_FREQUENCY * 10)     # read at the middle one
FREQUENCY = INPUT_FREQUENCY

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


@dataclass
class ArrayFigures:
    vrefn: float                    # V, at the pins, vin at mid-scale and clk high
    vrefp: float
    taps: np.ndarray                # V, taps 1..31 at the same point
    segment_resistance: float       # Ohm
    source_resistance: float        # Ohm, each reference source in the fixture
    input_levels: np.ndarray        # V
    input_capacitance: np.ndarray   # F, at the vin pin, clk high, at FREQUENCY
    slope_coupling: np.ndarray      # (3, 31): s, s/V, s/V^2, the slope's coefficient as a polynomial in the level
    level_coupling: np.ndarray      # V/V
    coupling_constant: np.ndarray   # V
    coupling_residual: float        # V rms, every tap and edge
    coupling_peak: float            # V, largest deviation from the operating point
    linear_residual: float          # V rms, the fit with a constant slope coefficient, for comparison
    capacitance_below: float        # largest relative move of any level's C a decade below FREQUENCY
    capacitance_above: float        # and a decade above

    def lines(self):
        lsb = (self.vrefp - self.vrefn) / SEGMENTS
        middle = MIDDLE_TAP - 1
        static = self.taps - (self.vrefn + lsb * np.arange(1, SEGMENTS))
        nearest = int(np.argmin(np.abs(self.input_levels - MID_SCALE)))
        lines = [
            ("vrefp_v", self.vrefp, ".5f"),
            ("vrefn_v", self.vrefn, ".5f"),
            ("tap16_v", self.taps[middle], ".5f"),
            ("tap_static_max_lsb", np.max(static) / lsb, ".4f"),
            ("tap_static_min_lsb", np.min(static) / lsb, ".4f"),
            ("segment_resistance_ohm", self.segment_resistance, ".4f"),
            ("source_resistance_ohm", self.source_resistance, ".4f"),
            ("input_capacitance_mid_ff", self.input_capacitance[nearest] * 1e15, ".2f"),
            ("input_capacitance_min_ff", np.min(self.input_capacitance) * 1e15, ".2f"),
            ("input_capacitance_max_ff", np.max(self.input_capacitance) * 1e15, ".2f"),
            ("input_capacitance_decade_below", self.capacitance_below, ".4f"),
            ("input_capacitance_decade_above", self.capacitance_above, ".4f"),
            ("input_capacitance_frequency_mhz", FREQUENCY * 1e-6, ".2f"),
            ("slope_coupling_tap16_ps", self.slope_coupling[0, middle] * 1e12, ".4f"),
            ("slope_coupling_min_ps", np.min(self.slope_coupling[0]) * 1e12, ".4f"),
            ("slope_coupling_max_ps", np.max(self.slope_coupling[0]) * 1e12, ".4f"),
            ("slope_level_coupling_tap16_ps_per_v", self.slope_coupling[1, middle] * 1e12, ".4f"),
            ("slope_square_coupling_tap16_ps_per_v2", self.slope_coupling[2, middle] * 1e12, ".4f"),
            ("level_coupling_tap16", self.level_coupling[middle], ".5f"),
            ("level_coupling_min", np.min(self.level_coupling), ".5f"),
            ("level_coupling_max", np.max(self.level_coupling), ".5f"),
            ("coupling_constant_tap16_mv", self.coupling_constant[middle] * 1e3, ".4f"),
            ("coupling_constant_min_mv", np.min(self.coupling_constant) * 1e3, ".4f"),
            ("coupling_constant_max_mv", np.max(self.coupling_constant) * 1e3, ".4f"),
            ("coupling_residual_mv", self.coupling_residual * 1e3, ".4f"),
            ("coupling_residual_linear_mv", self.linear_residual * 1e3, ".4f"),
            ("coupling_peak_mv", self.coupling_peak * 1e3, ".4f"),
            ("coupling_peak_lsb", self.coupling_peak / lsb, ".4f"),
        ]
        return [f"{name} = {value:{form}}" for name, value, form in lines]


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"cannot read '{text}' as a SPICE number")
    value = float(match.group(1))
    suffix = match.group(2)
    return value * SUFFIXES[suffix.lower()] if suffix else value


def source_resistance(text):
    """The series resistance of both reference sources in a fixture's text."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].lower() in ("rrefp_source", "rrefn_source"):
            found[fields[0].lower()] = spice_number(fields[3])
    if len(found) != 2:
        missing = [name for name in ("Rrefp_source", "Rrefn_source") if name.lower() not in found]
        raise ValueError(f"the fixture has no {' or '.join(missing)} line")
    if found["rrefp_source"] != found["rrefn_source"]:
        raise ValueError(f"the reference sources differ: {found}")
    return found["rrefp_source"]


def pin_slope(time, values, instants, window=SLOPE_WINDOW, gap=SLOPE_GAP):
    """Value of a waveform at each instant, and its slope there from a quadratic through the points before it."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    slopes = []
    for instant in instants:
        offset = time - instant
        before = (offset >= -window) & (offset <= -gap)
        if np.count_nonzero(before) < 4:
            raise ValueError(f"fewer than four points from {window:.3g} s to {gap:.3g} s before {instant:.6g} s")
        slopes.append(np.polyfit(offset[before], values[before], 2)[1])
    return np.interp(instants, time, values), np.array(slopes)


def least_squares(columns, deviation):
    """Coefficients of each tap's deviation on the columns, and the rms residual over every tap and edge."""
    # Columns are scaled to unit rms, so the slope's 1e8 V/s does not swamp the
    # conditioning of the others.
    scale = np.sqrt(np.mean(columns ** 2, axis=0))
    if np.any(scale == 0):
        raise ValueError("a term of the fit does not move over the edges, so the fit is singular")
    design = columns / scale
    if np.linalg.matrix_rank(design) < columns.shape[1]:
        raise ValueError("the terms of the fit are not independent over the edges")
    solution, _, _, _ = np.linalg.lstsq(design, deviation, rcond=None)
    coefficients = solution / scale[:, None]
    residual = deviation - columns @ coefficients
    return coefficients, float(np.sqrt(np.mean(residual ** 2)))


def fit_coupling(deviation, level, slope, mid_scale=MID_SCALE, linear=False):
    """Least-squares fit of each tap's deviation at the sampling edges.

    deviation_k = (a0_k + a1_k x + a2_k x^2) dv/dt + b_k x + c_k, with x the
    pin's level from mid-scale. The slope's coefficient follows the level
    because the pairs that couple the input into the ladder steer with it.
    deviation has shape (edges, taps); level and slope are the pin's at each
    edge. Returns a of shape (3, taps), b, c and the rms residual over every
    tap and edge; linear keeps a constant slope coefficient (a1 = a2 = 0).
    """
    deviation = np.asarray(deviation, dtype=float)
    level, slope = np.asarray(level, dtype=float), np.asarray(slope, dtype=float)
    if deviation.ndim != 2 or deviation.shape[0] != level.size or level.size != slope.size:
        raise ValueError(f"deviation of shape {deviation.shape} against {level.size} levels and {slope.size} slopes")
    offset = level - mid_scale
    columns = [slope] if linear else [slope, slope * offset, slope * offset ** 2]
    columns = np.stack(columns + [offset, np.ones_like(offset)], axis=1)
    if level.size <= columns.shape[1]:
        raise ValueError(f"{level.size} edges cannot fit {columns.shape[1]} coefficients with a residual")
    coefficients, residual = least_squares(columns, deviation)
    slope_terms = np.zeros((3, deviation.shape[1]))
    slope_terms[:columns.shape[1] - 2] = coefficients[:-2]
    return slope_terms, coefficients[-2], coefficients[-1], residual


def _parameters():
    return f".param period={PERIOD} clk_delay={CLOCK_DELAY} pd_level=0"


def input_capacitance(run):
    """C at the vin pin at each level, clk high, from Im(I/V) at FREQUENCIES."""
    steps = []
    for index, level in enumerate(LEVELS):
        steps.append(f"alter vin_source dc = {level:.6f}\n"
                     f"ac dec 1 {FREQUENCIES[0]:.6g} {FREQUENCIES[-1]:.6g}\n"
                     f"let capacitance = imag(-i(vin_source) / v(vin)) / (2 * pi * real(frequency))")
        for point in range(len(FREQUENCIES)):
            steps.append(f"let c_point = capacitance[{point}]\n"
                         f"let f_point = real(frequency[{point}])\n"
                         f'echo "c_{index}_{point} = $&c_point"\n'
                         f'echo "f_{index}_{point} = $&f_point"')
    body = "\n".join([
        fixture(array=True),
        _parameters(),
        f"Vin_source vin_source 0 dc {MID_SCALE} ac 1",
        ".control",
        "set num_threads=1",
        "save v(vin) i(vin_source)",
        *steps,
        ".endc",
    ])
    log = run.simulate("array_ac", "Calgray array: capacitance at the vin pin, clk high", body, top="array")
    names = [f"{kind}_{index}_{point}" for index in range(len(LEVELS)) for point in range(len(FREQUENCIES))
             for kind in ("c", "f")]
    found = figures(log, names)
    table = np.array([[found[f"c_{index}_{point}"] for point in range(len(FREQUENCIES))]
                      for index in range(len(LEVELS))])
    for point, frequency in enumerate(FREQUENCIES):
        read = [found[f"f_{index}_{point}"] for index in range(len(LEVELS))]
        if not np.allclose(read, frequency, rtol=1e-6):
            raise SimulationError(f"array_ac: frequency point {point} is at {read[0]:.6g} Hz, not {frequency:.6g} Hz")
    if not np.all(table > 0):
        raise SimulationError("array_ac: the vin pin's capacitance is not positive at every level and frequency")
    change = table / table[:, 1:2] - 1
    largest = [float(change[np.argmax(np.abs(change[:, point])), point]) for point in (0, 2)]
    return table[:, 1], largest[0], largest[1]


def sine_start():
    """Start of the sine after the first sampling edge, placed so that vin crosses mid-scale at full slope
    halfway through the fitted edges."""
    # Near Nyquist the samples alternate about mid-scale, and their envelope
    # beats at 3/128 of the sampling rate. A peak of vin halfway between the two
    # middle edges puts the envelope's largest slope there, so the fit sees the
    # largest deviations and a spread of levels either side.
    middle = CLOCK_DELAY + SAMPLING_DELAY + (1 + SETTLE + (EDGES - 1) / 2) * PERIOD
    quarter = 1 / (4 * INPUT_FREQUENCY)
    earliest = CLOCK_DELAY + SAMPLING_DELAY + 0.1 * PERIOD
    half_cycles = np.floor((middle - quarter - earliest) * 2 * INPUT_FREQUENCY)
    return float(middle - quarter - half_cycles / (2 * INPUT_FREQUENCY))


def transient(run):
    """Taps, pins and vin under the near-Nyquist sine, with the operating point at time 0."""
    taps = tap_nodes(run.inner)
    t_sine = sine_start()
    t_stop = CLOCK_DELAY + (SETTLE + EDGES) * PERIOD + 2 * SAMPLING_DELAY
    vectors = ["v(vin)", "v(vrefp)", "v(vrefn)", f"v({CLOCK})"] + [f"v({tap})" for tap in taps]
    currents = ["i(vrefp_source)", "i(vrefn_source)"]
    body = "\n".join([
        fixture(array=True),
        _parameters(),
        f"Vin_source vin_source 0 sin({MID_SCALE} {AMPLITUDE} {INPUT_FREQUENCY:.9g} {t_sine:.6g})",
        ".options klu",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        "save " + " ".join(vectors + currents),
        f"tran 10p {t_stop:.6g} 0 50p",
        "wrdata array_tran.txt " + " ".join(vectors + currents),
        ".endc",
    ])
    run.simulate("array_tran", "Calgray array: taps under a near-Nyquist sine", body, top="array")
    return read_wrdata(run.folder / "array_tran.txt"), t_sine


def measure(run):
    capacitance, below, above = input_capacitance(run)
    waves, t_sine = transient(run)
    taps = tap_nodes(run.inner)

    # OPERATING POINT
    vrefp, vrefn = waves["vrefp"][0], waves["vrefn"][0]
    ladder_current = waves["i(vrefn_source)"][0]
    if not vrefp > vrefn or not ladder_current > 0:
        raise SimulationError(f"array_tran: no current through the ladder at time 0 "
                              f"({vrefp - vrefn:.6g} V, {ladder_current:.6g} A)")
    operating = np.array([waves[tap][0] for tap in taps])

    # SAMPLING EDGES
    edges = waves.edges(CLOCK, run.vdd / 2, rising=False)
    if edges.size != 1 + SETTLE + EDGES:
        raise SimulationError(f"array_tran: {edges.size} falling edges of {CLOCK}, expected {1 + SETTLE + EDGES}")
    if not edges[0] < t_sine < edges[1]:
        raise SimulationError("array_tran: the sine does not start between the first two sampling edges")
    edges = edges[1 + SETTLE:]

    # COUPLING FIT
    deviation = np.stack([waves.sample(tap, edges) for tap in taps], axis=1) - operating
    level, slope = pin_slope(waves.time, waves["vin"], edges)
    slope_coupling, level_coupling, constant, residual = fit_coupling(deviation, level, slope)
    linear = fit_coupling(deviation, level, slope, linear=True)[3]

    return ArrayFigures(
        vrefn=float(vrefn), vrefp=float(vrefp), taps=operating,
        segment_resistance=float((vrefp - vrefn) / ladder_current / SEGMENTS),
        source_resistance=source_resistance(fixture(array=True)),
        input_levels=LEVELS.copy(), input_capacitance=capacitance,
        slope_coupling=slope_coupling, level_coupling=level_coupling, coupling_constant=constant,
        coupling_residual=residual, coupling_peak=float(np.max(np.abs(deviation))),
        linear_residual=linear, capacitance_below=below, capacitance_above=above)
