from pathlib import Path
from typing import NamedTuple

import numpy as np

from calgray.wrdata import read_timing, read_wrdata

SEGMENTS = 32
TAPS = SEGMENTS - 1
CLOCK = "xdut.clk_buf"
TIMING = ("period", "t_sine", "held", "settle", "edges")
REFERENCE = ("vrefp", "vrefn", "vrefp_current", "vrefn_current")


class Peak(NamedTuple):
    value: float        # LSB, signed
    edge: int           # index into the instants
    tap: int            # 1..31


class Reference(NamedTuple):
    vrefp: float        # V, at the pins
    vrefn: float
    current: float      # A, drawn from vrefp
    resistance: float   # Ohm, between the pins


class Ladder(NamedTuple):
    disturbance: Peak   # sine edges, edge counted from the first falling edge of the run
    disturbance_time: float
    static: Peak        # edges with vin held
    dc: Peak            # operating point at time 0
    kickback: Peak      # held input, next sampling edge against the operating point
    excursion: float    # LSB, largest move of any tap between those edges


def tap_nodes(inner=lambda row, name: f"{row}.{name}"):
    """Tap k of the converter: the rows' own taps 1..3, and the row ends at array level.

    inner names a node inside a row, which is flat where the row is extracted.
    """
    nodes = []
    for tap in range(1, SEGMENTS):
        row, position = divmod(tap - 1, 4)
        if position == 3:
            nodes.append(f"xdut.xarray.tap{tap}")
        else:
            nodes.append(inner(f"xdut.xarray.xrow{row + 1}", f"tap{position + 1}"))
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
    if held < 2:
        raise ValueError(f"{folder}: {held} held edges, so no sampling edge follows a held edge")
    sampling = waves.edges(CLOCK, vdd / 2, rising=False)
    expected = held + settle + edges
    if sampling.size != expected:
        raise ValueError(f"{waves.source}: {sampling.size} falling edges of {CLOCK}, expected {expected} "
                         f"(truncated run or wrong timing)")
    if sampling[held - 1] >= timing["t_sine"] or sampling[held] <= timing["t_sine"]:
        raise ValueError(f"{waves.source}: the sine does not start between edges {held - 1} and {held}")

    # SINE
    first = held + settle
    disturbance = worst(deviations(waves, taps, sampling[first:]), first)

    # HELD INPUT
    # Edge 0 follows the operating point and is left out.
    held_deviation = deviations(waves, taps, sampling[1:held])
    static = worst(held_deviation, 1)
    dc = worst(deviations(waves, taps, waves.time[:1]))

    # KICK-BACK
    # Every tap against its own operating point, at each edge that follows a
    # held edge. The read is at the sampling instant, so it also holds the
    # start of that edge's own feed-through and errs high.
    reference = deviations(waves, taps, waves.time[:1])[0]
    kickback = worst(held_deviation - reference, 1)
    excursions = []
    for edge in range(1, held):
        window = (waves.time > sampling[edge - 1]) & (waves.time <= sampling[edge])
        if not np.any(window):
            raise ValueError(f"{waves.source}: no points between edges {edge - 1} and {edge}")
        excursions.append(np.max(np.abs(deviations(waves, taps, waves.time[window]) - reference)))

    return Ladder(disturbance, float(sampling[disturbance.edge]), static, dc, kickback, max(excursions))


def reference_pins(folder):
    """The reference pins at the operating point, from the deck's reference file."""
    path = Path(folder) / "reference.txt"
    pins = read_timing(path, REFERENCE)
    span = pins["vrefp"] - pins["vrefn"]
    if span <= 0 or pins["vrefn_current"] <= 0:
        raise ValueError(f"{path}: no current through the ladder ({span:.6g} V, {pins['vrefn_current']:.6g} A)")

    # The bias draws from vrefp alone, so the ladder's resistance takes the
    # current that returns at vrefn.
    return Reference(pins["vrefp"], pins["vrefn"], pins["vrefp_current"], span / pins["vrefn_current"])
