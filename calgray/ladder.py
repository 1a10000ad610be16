from pathlib import Path
from typing import NamedTuple

import numpy as np

from calgray.wrdata import read_timing, read_wrdata

SEGMENTS = 32
TAPS = SEGMENTS - 1
CLOCK = "xdut.clk_buf"
TIMING = ("period", "t_sine", "held", "settle", "edges")


class Peak(NamedTuple):
    value: float        # LSB, signed
    edge: int           # index into the instants
    tap: int            # 1..31


class Ladder(NamedTuple):
    disturbance: Peak   # sine edges, edge counted from the first falling edge of the run
    disturbance_time: float
    static: Peak        # edges with vin held
    dc: Peak            # operating point at time 0
    kickback: float     # LSB, largest excursion after a held edge at the disturbance tap
    settled: float      # LSB, what is left of it just before the next edge


def tap_nodes():
    """Tap k of the converter: the rows' own taps 1..3, and the row ends at calgray level."""
    nodes = []
    for tap in range(1, SEGMENTS):
        row, position = divmod(tap - 1, 4)
        if position == 3:
            nodes.append(f"xdut.tap{tap}")
        else:
            nodes.append(f"xdut.xrow{row + 1}.tap{position + 1}")
    return nodes


def deviations(waves, taps, instants):
    """Each tap's deviation from vrefn + k (vrefp - vrefn)/32 at the same instant, in LSB; shape (instants, taps)."""
    if len(taps) != TAPS:
        raise ValueError(f"expected {TAPS} tap names, got {len(taps)}")
    vrefp = waves.sample("vrefp", instants)
    vrefn = waves.sample("vrefn", instants)
    lsb = (vrefp - vrefn) / SEGMENTS
    if not np.all(lsb > 0):
        raise ValueError(f"{waves.source}: vrefp is not above vrefn at every instant")
    values = np.stack([waves.sample(name, instants) for name in taps], axis=1)
    ideal = vrefn[:, None] + np.arange(1, SEGMENTS)[None, :] * lsb[:, None]
    deviation = (values - ideal) / lsb[:, None]
    if not np.all(np.isfinite(deviation)):
        raise ValueError(f"{waves.source}: tap deviation is not finite")
    return deviation


def worst(deviation, first_edge=0):
    deviation = np.asarray(deviation, dtype=float)
    if deviation.ndim != 2 or deviation.shape[1] != TAPS or deviation.shape[0] == 0:
        raise ValueError(f"expected (edges, {TAPS}) deviations, got shape {deviation.shape}")
    edge, tap = np.unravel_index(np.argmax(np.abs(deviation)), deviation.shape)
    return Peak(float(deviation[edge, tap]), int(edge) + first_edge, int(tap) + 1)


def measure(folder, vdd):
    folder = Path(folder)
    timing = read_timing(folder / "timing.txt", TIMING)
    taps = tap_nodes()
    waves = read_wrdata(folder / "ladder.txt", ["vrefp", "vrefn", CLOCK] + taps)
    held, settle, edges = (int(timing[name]) for name in ("held", "settle", "edges"))

    # SAMPLING EDGES
    # The latches sample as clk_buf falls, and the 90 % crossing marks the
    # instant just before an edge, ahead of its own clock feed-through.
    sampling = waves.edges(CLOCK, vdd / 2, rising=False)
    expected = held + settle + edges
    if sampling.size != expected:
        raise ValueError(f"{waves.source}: {sampling.size} falling edges of {CLOCK}, expected {expected} "
                         f"(truncated run or wrong timing)")
    if sampling[held - 1] >= timing["t_sine"] or sampling[held] <= timing["t_sine"]:
        raise ValueError(f"{waves.source}: the sine does not start between edges {held - 1} and {held}")
    starts = waves.edges(CLOCK, 0.9 * vdd, rising=False)
    before = []
    for instant in sampling:
        earlier = starts[starts < instant]
        if earlier.size == 0:
            raise ValueError(f"{waves.source}: {CLOCK} does not start high before the edge at {instant:.6g} s")
        before.append(earlier[-1])

    # SINE
    first = held + settle
    disturbance = worst(deviations(waves, taps, sampling[first:]), first)

    # HELD INPUT
    # Edge 0 follows the operating point and is left out.
    static = worst(deviations(waves, taps, sampling[1:held]), 1)
    dc = worst(deviations(waves, taps, waves.time[:1]))

    # KICK-BACK
    # Taken with vin held, where the clock is the only disturbance, at the tap
    # of the peak disturbance, against that tap's operating point.
    index = disturbance.tap - 1
    reference = deviations(waves, taps, waves.time[:1])[0, index]
    excursions, left = [], []
    for edge in range(1, held):
        if before[edge + 1] >= timing["t_sine"]:
            break
        window = (waves.time > sampling[edge]) & (waves.time < before[edge + 1])
        instants = waves.time[window]
        if instants.size == 0:
            raise ValueError(f"{waves.source}: no points between edges {edge} and {edge + 1}")
        excursions.append(np.max(np.abs(deviations(waves, taps, instants)[:, index] - reference)))
        left.append(abs(deviations(waves, taps, before[edge + 1:edge + 2])[0, index] - reference))
    if not left:
        raise ValueError(f"{waves.source}: no whole clock cycle with vin held")

    return Ladder(disturbance, float(sampling[disturbance.edge]), static, dc, max(excursions), max(left))
