"""Joint search of comparator trip points from latch reads on a staircase input."""
from dataclasses import dataclass, field

import numpy as np


@dataclass
class Settings:
    tolerance: float            # V, a trip is final once its correction or its bracket is smaller
    saturation: float           # V, reads at or beyond this carry their sign only
    floor: float                # V, reads below this carry no slope
    slopes: tuple               # V/V, read per volt of overdrive at each read time, until two points give one
    spacing: float              # V, closest two points may be to give a slope
    first_step: float           # V, step while no bracket is known
    stairs: int                 # most staircases before the search gives up


@dataclass
class Comparator:
    level: float                            # V, input for the next staircase
    low: float = -np.inf                    # V, highest input that decided low
    high: float = np.inf                    # V, lowest input that decided high
    slopes: dict = field(default_factory=dict)  # V/V by read time, from the last two points far enough apart
    points: list = field(default_factory=list)  # (level, reads, read steered on)
    trip: float = np.nan
    last_step: float = np.nan
    read: int = None                        # read steered on in the last staircase

    @property
    def done(self):
        return np.isfinite(self.trip)


def start(levels):
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size == 0 or not np.all(np.isfinite(levels)):
        raise ValueError("starting levels must be a non-empty list of finite voltages")
    return [Comparator(float(level)) for level in levels]


def active(comparators):
    return [index for index, comparator in enumerate(comparators) if not comparator.done]


def steering_read(reads, settings):
    """Latest read that is above the floor, short of saturation and not yet shrinking, and whether one saturated."""
    chosen, largest = None, 0.0
    for index, value in enumerate(reads):
        size = abs(value)
        if size >= settings.saturation:
            return chosen, True

        # Once the latch has decided, both drains of the input pair fall to
        # ground and the split shrinks again, so a later read that looks
        # linear can lie far from the trip point.
        if largest >= settings.floor and size < largest:
            return chosen, False
        if size >= settings.floor:
            chosen = index
        largest = max(largest, size)
    return chosen, False


def _usable(point, read, settings):
    _, reads, chosen = point
    return chosen is not None and read <= chosen and abs(reads[read]) >= settings.floor


def _slope(comparator, read, reads, shared, settings):
    """Slope at the chosen read, and whether it comes from the comparator's own points."""
    if read in comparator.slopes:
        return comparator.slopes[read], True

    # A slope known at an earlier read carries over in the ratio of the two
    # reads at this point, which holds the latch's regeneration at this
    # corner. The assumed slopes are used only at the earliest usable read,
    # where the corner moves them least.
    for known, own in [(comparator.slopes, True), (shared, False)]:
        references = [index for index in known if index <= read and abs(reads[index]) >= settings.floor
                      and reads[index] * reads[read] > 0]
        if references:
            index = max(references)
            return known[index] * reads[read] / reads[index], own
    index = min(index for index in range(read + 1) if abs(reads[index]) >= settings.floor
                and reads[index] * reads[read] > 0)
    return settings.slopes[index] * reads[read] / reads[index], False


def _next_level(comparator, level, reads, high, shared, settings):
    # BRACKET
    # The latch's final decision brackets the trip point. The early reads
    # only steer the next step, because near the trip their sign can differ.
    comparator.read = None
    if high:
        comparator.high = min(comparator.high, level)
    else:
        comparator.low = max(comparator.low, level)
    bracketed = np.isfinite(comparator.low) and np.isfinite(comparator.high)
    if bracketed and comparator.high - comparator.low < settings.tolerance:
        return 0.5 * (comparator.low + comparator.high), True
    read, saturated = steering_read(reads, settings)
    comparator.read = read

    # SLOPE
    # At each usable read, the nearest earlier point at least the spacing
    # away: nearer ones are lost in the simulator's noise, farther ones in the
    # latch's curvature.
    if read is not None:
        split = reads[read]
        for index in range(read + 1):
            if abs(reads[index]) < settings.floor:
                continue
            spaced = [point for point in comparator.points
                      if _usable(point, index, settings) and abs(level - point[0]) >= settings.spacing]
            if spaced:
                previous_level, previous_reads, _ = min(spaced, key=lambda point: abs(level - point[0]))
                secant = (reads[index] - previous_reads[index]) / (level - previous_level)
                if secant > 0:
                    comparator.slopes[index] = secant

    # INTERPOLATION
    if read is not None:
        slope, own = _slope(comparator, read, reads, shared, settings)
        guess = level - split / slope
        if not bracketed:
            # Without a slope of its own the step is at least twice the
            # spacing, so that the next point surely gives one.
            reach = 4 * settings.first_step
            step = float(np.clip(guess - level, -reach, reach))
            if not own and abs(step) < 2 * settings.spacing:
                step = np.copysign(2 * settings.spacing, step)
            return level + step, own and abs(step) < reach
        if comparator.low < guess < comparator.high:
            return guess, True

        # Near the trip the split's zero can sit just outside the decisions'
        # bracket, so the step stops short of the end it would cross.
        margin = 0.5 * settings.tolerance
        return float(np.clip(guess, comparator.low + margin, comparator.high - margin)), False

    # Every read under the floor puts the trip point within a tolerance, so a
    # half-tolerance step across it closes the bracket.
    if not saturated:
        return level + (-1 if high else 1) * 0.5 * settings.tolerance, False

    # BISECTION
    if bracketed:
        return 0.5 * (comparator.low + comparator.high), False
    widening = sum(chosen is None and max(map(abs, reads)) >= settings.saturation
                   for _, reads, chosen in comparator.points)
    return level + (-1 if high else 1) * settings.first_step * 2 ** widening, False


def update(comparators, indices, levels, reads, decisions, settings):
    """Take one staircase's reads and decisions for the comparators in indices, and set their next levels.

    reads holds one row for each comparator and one column for each read
    time, in increasing order of time. A read is positive when the input is
    above the trip point.
    """
    levels = np.asarray(levels, dtype=float)
    reads = np.asarray(reads, dtype=float)
    decisions = np.asarray(decisions)
    if reads.ndim != 2 or reads.shape[1] != len(settings.slopes):
        raise ValueError(f"reads must hold {len(settings.slopes)} read times for each comparator, "
                         f"not shape {reads.shape}")
    if not (len(indices) == levels.size == reads.shape[0] == decisions.size):
        raise ValueError(f"{len(indices)} comparators, {levels.size} levels, {reads.shape[0]} rows of reads "
                         f"and {decisions.size} decisions")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(reads))):
        raise ValueError("levels and reads must be finite")
    if decisions.dtype != bool:
        raise ValueError("decisions must be true (input above the trip point) or false")
    # Latches of one corner regenerate alike, so the median of the slopes
    # found so far stands in for a comparator that has none of its own.
    shared = {}
    for read in range(len(settings.slopes)):
        found = [comparator.slopes[read] for comparator in comparators if read in comparator.slopes]
        if found:
            shared[read] = float(np.median(found))

    for index, level, row, high in zip(indices, levels, reads, decisions):
        comparator = comparators[index]
        if comparator.done:
            raise ValueError(f"comparator {index + 1} already has its trip point")
        row = tuple(float(value) for value in row)
        following, final = _next_level(comparator, float(level), row, bool(high), shared, settings)
        comparator.points.append((float(level), row, comparator.read))
        comparator.last_step = abs(following - level)
        comparator.level = following
        if final and (comparator.last_step < settings.tolerance
                      or comparator.high - comparator.low < settings.tolerance):
            comparator.trip = following


def trips(comparators):
    values = np.array([comparator.trip for comparator in comparators])
    missing = np.flatnonzero(~np.isfinite(values))
    if missing.size:
        raise ValueError("no trip point for comparator " + ", ".join(str(index + 1) for index in missing))
    return values
