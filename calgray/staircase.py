"""Joint search of comparator trip points from latch reads on a staircase input."""
from dataclasses import dataclass, field

import numpy as np

# The straddle sets the next level this fraction of the tolerance past the
# estimate, away from the nearer end of the bracket, so that two good steps
# close it.
STRADDLE = 0.4

# Overshoot of the first step past its estimate, by the source of its slope.
OVERSHOOT = {"own": 1.25, "shared": 1.5, "assumed": 2.0}


@dataclass
class Settings:
    tolerance: float            # V, a trip is final once the decisions bracket it this closely
    saturation: float           # V, reads at or beyond this carry their sign only
    floor: float                # V, reads below this carry no slope
    slopes: tuple               # V/V, read per volt of overdrive at each read time, until the search finds its own
    first_step: float           # V, step while no read can steer
    stairs: int                 # most staircases before the search gives up


@dataclass
class Point:
    level: float
    high: bool
    reads: tuple
    usable: tuple               # read indices that steer: above the floor, short of saturation, sign of the decision

    @property
    def latest(self):
        return self.usable[-1] if self.usable else None


@dataclass
class Comparator:
    level: float                            # V, input for the next staircase
    low: Point = None                       # highest input that decided low
    high: Point = None                      # lowest input that decided high
    slopes: dict = field(default_factory=dict)  # V/V by read time, from two of its own points
    points: list = field(default_factory=list)
    widths: list = field(default_factory=list)  # V, bracket after each staircase
    trip: float = np.nan
    last_step: float = np.nan
    step: str = ""                          # how the last step was chosen

    @property
    def done(self):
        return np.isfinite(self.trip)

    @property
    def width(self):
        if self.low is None or self.high is None:
            return np.inf
        return self.high.level - self.low.level


def start(levels):
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size == 0 or not np.all(np.isfinite(levels)):
        raise ValueError("starting levels must be a non-empty list of finite voltages")
    return [Comparator(float(level)) for level in levels]


def active(comparators):
    return [index for index, comparator in enumerate(comparators) if not comparator.done]


def usable_reads(reads, high, settings):
    """Indices of the reads that steer, and whether any read saturated.

    The output split grows without turning back, so saturation ends the run.
    Early in evaluation the outputs fall together and their split can take
    either sign whatever the input, so only the reads after the last one of
    the wrong sign count.
    """
    sign = 1.0 if high else -1.0
    usable, saturated = [], False
    for index, value in enumerate(reads):
        if abs(value) >= settings.saturation:
            saturated = True
            break
        if abs(value) < settings.floor:
            continue
        if value * sign > 0:
            usable.append(index)
        else:
            usable = []
    return tuple(usable), saturated


def _disagrees(point, settings):
    sign = 1.0 if point.high else -1.0
    return not point.usable and any(abs(value) >= settings.floor and value * sign < 0 for value in point.reads)


def _crossing(comparator, settings):
    """Step across a run of points whose reads disagree with their decisions.

    Such a point has the reads' zero and the decisions on opposite sides of
    it, so the trip lies within the reads' own offset of it. The step starts
    just under a tolerance and doubles while the reads keep disagreeing.
    """
    disagreeing = 0
    for other in reversed(comparator.points):
        if not _disagrees(other, settings):
            break
        disagreeing += 1
    return 0.9 * settings.tolerance * 2 ** (disagreeing - 1)


def _common(first, second):
    shared = set(first.usable) & set(second.usable)
    return max(shared) if shared else None


def _secant(first, second, read):
    return (second.reads[read] - first.reads[read]) / (second.level - first.level)


def _slope(comparator, point, shared, settings):
    """Slope at the point's latest usable read, and where it came from.

    A slope known at an earlier read carries over in the ratio of the
    point's own reads, which holds the latch's regeneration at this corner.
    """
    read = point.latest
    for known, source in [(comparator.slopes, "own"), (shared, "shared")]:
        references = [index for index in point.usable if index in known]
        if references:
            index = max(references)
            return known[index] * point.reads[read] / point.reads[index], source

    # The assumed slopes are used at the earliest usable read, where the
    # corner moves them least.
    if not point.usable:
        return None, None
    index = point.usable[0]
    return settings.slopes[index] * point.reads[read] / point.reads[index], "assumed"


def _learn(comparator, point):
    for other in comparator.points:
        read = _common(point, other)
        if read is not None and other.level != point.level:
            secant = _secant(other, point, read)
            if secant > 0:
                comparator.slopes[read] = secant


def _bracketed_step(comparator, point, shared, settings):
    low, high = comparator.low, comparator.high
    middle = 0.5 * (low.level + high.level)

    # CROSSING
    if _disagrees(point, settings):
        step = _crossing(comparator, settings)
        if step < abs(middle - point.level):
            return point.level + np.sign(middle - point.level) * step, "crossing"
        return middle, "bisection"

    # BISECTION
    # A bracket that two steps did not halve means the reads do not follow
    # the decisions here. Under two tolerances, one bisection surely ends
    # the search.
    widths = comparator.widths
    if len(widths) >= 2 and np.isfinite(widths[-2]) and comparator.width > 0.5 * widths[-2]:
        return middle, "bisection"
    if comparator.width < 2 * settings.tolerance:
        return middle, "bisection"

    # ESTIMATE
    # Every read of an end under the floor puts the trip within microvolts
    # of it. Otherwise regula falsi on both ends at their latest common read,
    # or a step on the slope of the end read latest.
    quiet = [end for end in (low, high) if not end.usable and max(map(abs, end.reads)) < settings.floor]
    read = _common(low, high)
    if quiet:
        estimate = quiet[0].level
    elif read is not None:
        # Illinois step: an end kept through two staircases counts half as
        # much each time again, because the split compresses towards the
        # far end and plain regula falsi then creeps from the near side.
        kept = low if point.high else high
        weight = 0.5 ** (len(comparator.points) - 2 - next(index for index, other in enumerate(comparator.points)
                                                             if other is kept))
        below, above = low.reads[read], high.reads[read]
        if point.high:
            below *= weight
        else:
            above *= weight
        estimate = low.level + (high.level - low.level) * below / (below - above)
    else:
        ends = [end for end in (low, high) if end.usable]
        if not ends:
            return middle, "bisection"
        end = max(ends, key=lambda end: end.latest)
        slope, _ = _slope(comparator, end, shared, settings)
        if slope is None or slope <= 0:
            return middle, "bisection"
        estimate = end.level - end.reads[end.latest] / slope

    # Reads that put the trip past an end place it within their own offset
    # of that end, so the step goes just under a tolerance inside it.
    if estimate >= high.level:
        return high.level - 0.9 * settings.tolerance, "inside"
    if estimate <= low.level:
        return low.level + 0.9 * settings.tolerance, "inside"

    # STRADDLE
    nearer, farther = sorted([low.level, high.level], key=lambda level: abs(level - estimate))
    return estimate + STRADDLE * settings.tolerance * np.sign(farther - nearer), "secant"


def _open_step(comparator, point, shared, settings):
    """Step while every decision so far is on one side of the trip."""
    direction = -1.0 if point.high else 1.0
    end = comparator.high if point.high else comparator.low
    reach = 4 * settings.first_step

    if not end.usable:
        # under the floor everywhere: the trip is within microvolts
        if not any(abs(value) >= settings.floor for value in end.reads):
            return end.level + direction * 0.9 * settings.tolerance, "floor"
        if _disagrees(end, settings) and end is point:
            return end.level + direction * min(reach, _crossing(comparator, settings)), "crossing"
        widening = sum(not other.usable for other in comparator.points)
        return end.level + direction * min(reach, settings.first_step * 2 ** (widening - 1)), "widening"

    slope, source = _slope(comparator, end, shared, settings)
    if slope is None or slope <= 0:
        return end.level + direction * settings.first_step, "widening"
    distance = abs(end.reads[end.latest] / slope)
    step = float(np.clip(OVERSHOOT[source] * distance, settings.tolerance, reach))
    return end.level + direction * step, source


def _next_level(comparator, point, shared, settings):
    if point.high and (comparator.high is None or point.level < comparator.high.level):
        comparator.high = point
    if not point.high and (comparator.low is None or point.level > comparator.low.level):
        comparator.low = point
    _learn(comparator, point)
    comparator.points.append(point)
    width = comparator.width
    if width < settings.tolerance:
        comparator.widths.append(width)
        return 0.5 * (comparator.low.level + comparator.high.level), "bracket"
    if np.isfinite(width):
        following = _bracketed_step(comparator, point, shared, settings)
    else:
        following = _open_step(comparator, point, shared, settings)
    comparator.widths.append(width)
    return following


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
        usable, _ = usable_reads(row, bool(high), settings)
        point = Point(float(level), bool(high), row, usable)
        following, comparator.step = _next_level(comparator, point, shared, settings)
        comparator.last_step = abs(following - level)
        comparator.level = following
        if comparator.step == "bracket":
            comparator.trip = following


def trips(comparators):
    values = np.array([comparator.trip for comparator in comparators])
    missing = np.flatnonzero(~np.isfinite(values))
    if missing.size:
        raise ValueError("no trip point for comparator " + ", ".join(str(index + 1) for index in missing))
    return values
