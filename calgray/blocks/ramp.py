from dataclasses import dataclass

import numpy as np

from calgray import measure
from calgray.blocks.run import SimulationError, fixture
from calgray.wrdata import read_wrdata

OUTPUTS = ["q4", "q3", "q2", "q1", "q0"]
SAVED = ["vin", "vin_source", "vrefp", "vrefn"] + OUTPUTS + ["clk"]
LSB = 0.6 / 32                  # V, at the reference sources
STEP = LSB / 8                  # V a sample
PERIOD = 2.5e-9
CLOCK_DELAY = 1e-9
WARMUP = 3                      # cycles before the first sample
FIRST_LEVEL = 1.0 + 13 * LSB / 16  # V, source level of the first sample
SAMPLES = 244                   # to 0.2 LSB above the sources' tap 31
MARGIN = 2                      # samples below transition 1 and above transition 31

# The 2 Ohm references put the pins' taps about 1 LSB inside the sources'
# ideal taps, so a ramp over the sources' taps 1 to 31 crosses every transition
# with several samples to spare at each end.
EDGE_TOLERANCE = 20e-12         # s, measured clk edge against its nominal time


@dataclass
class Ramp:
    instants: np.ndarray    # s, falling edges of clk at the pin
    level: np.ndarray       # V, vin pin at each instant
    source: np.ndarray      # V, source level at each instant
    codes: np.ndarray       # binary, decoded from q4..q0
    vrefn: np.ndarray       # V, at the pin at each instant
    vrefp: np.ndarray
    step: float             # V, source ramp a sample
    period: float

    @property
    def reversals(self):
        return measure.reversals(self.codes)

    @property
    def missing(self):
        return measure.missing_codes(self.codes)


def deck(samples, first, step=STEP, period=PERIOD):
    t_first = CLOCK_DELAY + 25e-12 + WARMUP * period
    t_stop = t_first + (samples + 1) * period
    slope = step / period
    start = first - slope * t_first
    stop = first + slope * (t_stop - t_first)
    saved = " ".join(f"v({name})" for name in SAVED)
    body = f"""
.param period={period:.6g} clk_delay={CLOCK_DELAY:.6g} pd_level=0
{fixture()}

* INPUT RAMP
Vin vin_source 0 pwl(0 {start:.9f} {t_stop:.6g} {stop:.9f})

.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saved}
tran 10p {t_stop:.6g} 0 50p
wrdata ramp.txt {saved}
.endc
"""
    return body, t_first


def simulate(run, samples=SAMPLES, first=FIRST_LEVEL, step=STEP, period=PERIOD):
    body, t_first = deck(samples, first, step, period)
    run.simulate("ramp", f"Calgray ramp at {step / LSB:.3f} LSB a sample, {run.corner}", body, top="converter")
    return read_ramp(run.folder / "ramp.txt", run.vdd, samples, t_first, first, step, period)


def read_ramp(path, vdd, samples, t_first, first, step=STEP, period=PERIOD):
    waves = read_wrdata(path, SAVED)

    # sampling instants, from the clk pin
    edges = waves.edges("clk", vdd / 2, rising=False)
    instants = edges[edges > t_first - period / 2][:samples]
    nominal = t_first + period * np.arange(samples)
    if instants.size < samples:
        raise SimulationError(f"{path}: {instants.size} falling edges of clk after the warm-up, "
                              f"not {samples}; the waveform is truncated")
    worst = np.max(np.abs(instants - nominal))
    if worst > EDGE_TOLERANCE:
        raise SimulationError(f"{path}: a falling edge of clk lies {worst * 1e12:.1f} ps from its nominal time")

    # q takes sample n at the next rising edge of clk and holds it for a period
    codes = measure.read_codes(waves, OUTPUTS, instants + period, vdd)
    source = waves.sample("vin_source", instants)
    expected = first + step * np.arange(samples)
    if np.max(np.abs(source - expected)) > 1e-6:
        raise SimulationError(f"{path}: the source does not follow the ramp of {step * 1e3:.4f} mV a sample")
    return Ramp(instants=instants, level=waves.sample("vin", instants), source=source, codes=codes,
                vrefn=waves.sample("vrefn", instants), vrefp=waves.sample("vrefp", instants),
                step=step, period=period)


def transitions(ramp, first=1, last=31, reference="pin"):
    """Input level of each transition k (code k - 1 to k), halfway between the last sample below k and the first at
    or above it. A transition that the codes cross more than once is NaN.

    The level is the vin pin's (reference "pin") or the source's ("source") at the sampling instants.
    """
    if reference not in ("pin", "source"):
        raise ValueError(f"reference must be 'pin' or 'source', got {reference!r}")
    codes = np.asarray(ramp.codes)
    level = np.asarray(ramp.level if reference == "pin" else ramp.source, dtype=float)
    if codes.shape != level.shape or codes.ndim != 1:
        raise ValueError(f"{codes.size} codes against {level.size} levels")
    if not 1 <= first <= last <= 31:
        raise ValueError(f"transitions {first} to {last} lie outside 1 to 31")
    if codes.size < 2 * MARGIN + 1:
        raise ValueError(f"{codes.size} samples are too few for a ramp")

    # range of the ramp
    if np.any(codes[:MARGIN] >= first):
        raise ValueError(f"the first {MARGIN} samples read codes {codes[:MARGIN].tolist()}, so the ramp starts "
                         f"above transition {first} or too close to it")
    if np.any(codes[-MARGIN:] < last):
        raise ValueError(f"the last {MARGIN} samples read codes {codes[-MARGIN:].tolist()}, so the ramp ends "
                         f"below transition {last} or too close to it")
    missing = [code for code in range(first - 1, last + 1) if not np.any(codes == code)]
    if missing:
        raise ValueError(f"codes {', '.join(map(str, missing))} never appear in the ramp")

    placed = np.empty(last - first + 1)
    for index, code in enumerate(range(first, last + 1)):
        above = codes >= code
        reached = int(np.argmax(above))
        if np.count_nonzero(above[1:] != above[:-1]) > 1:
            placed[index] = np.nan
        else:
            placed[index] = 0.5 * (level[reached - 1] + level[reached])
    return placed
