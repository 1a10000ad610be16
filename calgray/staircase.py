"""Joint search of comparator trip points from latch regeneration times on a staircase input."""
from dataclasses import dataclass, field

import numpy as np

# The straddle sets the next level this fraction of the tolerance past the
# estimate, away from the nearer end of the bracket, so that two good steps
# close it.
STRADDLE = 0.4

# Overshoot of the first step past its estimate, by the source of its slope.
OVERSHOOT = {"own": 1.25, "shared": 1.5, "assumed": 2.0}

# The measure is scaled to read as overdrive, in volts, at this overdrive.
REFERENCE_OVERDRIVE = 1e-3

# A pair of points teaches the regeneration time constant only where both
# lie this many bracket widths from the trip and this far apart in ratio.
TAU_DISTANCE = 2.0
TAU_RATIO = 4.0


@dataclass
class Settings:
    tolerance: float            # V, a trip is final once the decisions bracket it this closely
    tau: float                  # s, regeneration time constant until the run finds its own
    reference: float            # s, crossing time at REFERENCE_OVERDRIVE
    first_step: float           # V, step while no crossing can steer
    stairs: int                 # most staircases before the search gives up


@dataclass
class Point:
    level: float
    high: bool                  # decision
    crossing: float             # s after evaluation starts, inf if the split never reached the threshold
    crossed_high: bool          # latp above latn at the crossing

    @property
    def quiet(self):
        return not np.isfinite(self.crossing)

    @property
    def disagrees(self):
        return not self.quiet and self.crossed_high != self.high

    @property
    def usable(self):
        return not self.quiet and not self.disagrees

    def measure(self, tau, settings):
        """Signed regeneration measure, which reads as overdrive where tau and the reference hold."""
        if self.quiet:
            return 0.0
        sign = 1.0 if self.crossed_high else -1.0
        return sign * REFERENCE_OVERDRIVE * np.exp((settings.reference - self.crossing) / tau)


@dataclass
class Comparator:
    level: float                            # V, input for the next staircase
    low: Point = None                       # highest input that decided low
    high: Point = None                      # lowest input that decided high
    points: list = field(default_factory=list)
    widths: list = field(default_factory=list)  # V, bracket after each staircase
    trip: float = np.nan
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


def regeneration_crossing(time, split, clock, vdd, earliest, deadline):
    """Regeneration start and crossing of one latch in one cycle.

    Evaluation starts where clock (the latch's own clk_b) rises through
    vdd/2, the first time after earliest. The crossing is the time after
    that start at which |split| first reaches vdd/2, before deadline, and
    inf if it never does. Returns the start, the crossing and whether split
    was positive there.
    """
    time, split, clock = (np.asarray(values, dtype=float) for values in (time, split, clock))
    if time.ndim != 1 or time.size < 2 or split.shape != time.shape or clock.shape != time.shape:
        raise ValueError(f"time, split and clock must be equal 1-D waveforms, not shapes "
                         f"{time.shape}, {split.shape} and {clock.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(split)) and np.all(np.isfinite(clock))):
        raise ValueError("waveforms must be finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    if not (np.isfinite(earliest) and np.isfinite(deadline)) or deadline > time[-1] or earliest >= deadline:
        raise ValueError(f"window {earliest:.6g} s to {deadline:.6g} s does not fit the waveform, "
                         f"which ends at {time[-1]:.6g} s")

    # EVALUATION START
    threshold = vdd / 2
    above = clock > threshold
    rising = np.flatnonzero(~above[:-1] & above[1:])
    rising = rising[(time[rising + 1] > earliest) & (time[rising] < deadline)]
    if rising.size == 0:
        raise ValueError(f"clk_b does not rise between {earliest:.6g} s and {deadline:.6g} s")
    index = rising[0]
    before, after = clock[index] - threshold, clock[index + 1] - threshold
    begin = time[index] + (time[index + 1] - time[index]) * before / (before - after)
    if begin < earliest:
        raise ValueError(f"clk_b rises at {begin:.6g} s, before {earliest:.6g} s")

    # CROSSING
    magnitude = np.abs(split)
    if magnitude[np.flatnonzero(time <= begin)[-1]] >= threshold:
        raise ValueError(f"|split| is already above vdd/2 when clk_b rises at {begin:.6g} s")
    candidates = np.flatnonzero((time > begin) & (time <= deadline) & (magnitude >= threshold))
    if candidates.size == 0:
        return begin, np.inf, bool(split[time <= deadline][-1] > 0)
    index = candidates[0]
    crossed = time[index - 1] + (time[index] - time[index - 1]) * (threshold - magnitude[index - 1]) / (
        magnitude[index] - magnitude[index - 1])
    return begin, max(crossed, begin) - begin, bool(split[index] > 0)


def _three_point_tau(comparator):
    """Time constant from both ends of the bracket and one more point beyond one of them.

    The crossing time falls by tau for every factor of e in overdrive, on
    either side of the trip. The pair on one side gives tau for any trip
    inside the bracket, and the trip is where the pair across it agrees.
    """
    low, high = comparator.low, comparator.high
    if not (low.usable and high.usable):
        return None
    beyond = [point for point in comparator.points if point.usable and point is not low and point is not high
              and abs(point.level - (high.level if point.high else low.level)) > comparator.width]
    if not beyond:
        return None
    extra = beyond[-1]
    near, opposite = (high, low) if extra.high else (low, high)
    trips = np.linspace(low.level, high.level, 402)[1:-1]
    to_near, to_extra, to_opposite = (np.abs(point.level - trips) for point in (near, extra, opposite))
    same_side = (near.crossing - extra.crossing) / np.log(to_extra / to_near)
    mismatch = same_side * np.log(to_near / to_opposite) - (opposite.crossing - near.crossing)
    changes = np.flatnonzero(np.sign(mismatch[:-1]) * np.sign(mismatch[1:]) < 0)
    if changes.size != 1:
        return None
    index = changes[0]
    fraction = mismatch[index] / (mismatch[index] - mismatch[index + 1])
    tau = same_side[index] + fraction * (same_side[index + 1] - same_side[index])
    return float(tau) if tau > 0 else None


def regeneration_tau(comparators, settings):
    """Regeneration time constant of the run, the median over its comparators.

    A comparator counts once its bracket and a point beyond it allow, and
    each pair of points on one side well clear of a narrow bracket counts
    as well.
    """
    estimates = []
    for comparator in comparators:
        width = comparator.width
        if not np.isfinite(width):
            continue
        fitted = _three_point_tau(comparator)
        if fitted is not None:
            estimates.append(fitted)
        centre = 0.5 * (comparator.low.level + comparator.high.level)
        clear = max(width, 0.5 * settings.tolerance) * TAU_DISTANCE
        points = [(abs(point.level - centre), point.crossing, point.high) for point in comparator.points
                  if point.usable and abs(point.level - centre) > clear]
        for index, (near, near_time, near_side) in enumerate(points):
            for far, far_time, far_side in points[index + 1:]:
                if near_side != far_side:
                    continue
                if far < near:
                    near, near_time, far, far_time = far, far_time, near, near_time
                if far / near >= TAU_RATIO and near_time > far_time:
                    estimates.append((near_time - far_time) / np.log(far / near))
    return float(np.median(estimates)) if estimates else settings.tau


def _crossing_step(comparator):
    """Step across a run of points whose crossings disagree with their decisions.

    Such a point has the latch's zero and the decisions on opposite sides of
    it, so the trip lies within that offset of it. The step starts just
    under a tolerance and doubles while the crossings keep disagreeing.
    """
    disagreeing = 0
    for other in reversed(comparator.points):
        if not other.disagrees:
            break
        disagreeing += 1
    return 0.9 * 2 ** (disagreeing - 1)


def _own_slope(comparator, tau, settings):
    """Secant of the measure over the comparator's two latest usable points at different levels."""
    usable = [point for point in comparator.points if point.usable]
    for index in range(len(usable) - 1, 0, -1):
        latest = usable[index]
        for other in reversed(usable[:index]):
            if other.level != latest.level:
                slope = (latest.measure(tau, settings) - other.measure(tau, settings)) / (latest.level - other.level)
                return slope if slope > 0 else None
    return None


def _slope(comparator, tau, shared, settings):
    own = _own_slope(comparator, tau, settings)
    if own is not None:
        return own, "own"
    if shared is not None:
        return shared, "shared"
    return 1.0, "assumed"


def _bracketed_step(comparator, point, tau, shared, settings):
    low, high = comparator.low, comparator.high
    middle = 0.5 * (low.level + high.level)
    tolerance = settings.tolerance

    # CROSSING
    if point.disagrees:
        step = _crossing_step(comparator) * tolerance
        if step < abs(middle - point.level):
            return point.level + np.sign(middle - point.level) * step, "crossing"
        return middle, "bisection"

    # BISECTION
    # A bracket that three steps did not halve means the measure does not
    # follow the decisions here, as the second of a run of steps on one side
    # already has the Illinois weight. Under two tolerances, one bisection
    # surely ends the search.
    widths = comparator.widths
    if len(widths) >= 3 and np.isfinite(widths[-3]) and comparator.width > 0.5 * widths[-3]:
        return middle, "bisection"
    if comparator.width < 2 * tolerance:
        return middle, "bisection"

    # ESTIMATE
    # A latch that never reached the threshold sat within microvolts of its
    # trip. Otherwise an Illinois step on both ends, or a step on the slope
    # of the one end that steers.
    quiet = [end for end in (low, high) if end.quiet]
    if quiet:
        estimate = quiet[0].level
    elif low.usable and high.usable:
        # After two points in a row on one side the other end counts half
        # as much each time again, because a bent measure makes plain
        # regula falsi creep from the near side. The point that formed the
        # bracket does not count.
        formed = next(index for index, other in enumerate(comparator.points)
                      if other.high != comparator.points[0].high)
        run = 0
        for other in reversed(comparator.points[formed + 1:]):
            if other.high != point.high:
                break
            run += 1
        weight = 0.5 ** max(run - 1, 0)
        below, above = low.measure(tau, settings), high.measure(tau, settings)
        if point.high:
            below *= weight
        else:
            above *= weight
        estimate = low.level + (high.level - low.level) * below / (below - above)
    else:
        end = low if low.usable else high
        if not end.usable:
            return middle, "bisection"
        slope, _ = _slope(comparator, tau, shared, settings)
        estimate = end.level - end.measure(tau, settings) / slope

    # An estimate past an end puts the trip within the measure's own error
    # of that end, so the step goes just under a tolerance inside it.
    if estimate >= high.level:
        return high.level - 0.9 * tolerance, "inside"
    if estimate <= low.level:
        return low.level + 0.9 * tolerance, "inside"

    # STRADDLE
    nearer, farther = sorted([low.level, high.level], key=lambda level: abs(level - estimate))
    return estimate + STRADDLE * tolerance * np.sign(farther - nearer), "secant"


def _open_step(comparator, point, tau, shared, settings):
    """Step while every decision so far is on one side of the trip."""
    direction = -1.0 if point.high else 1.0
    end = comparator.high if point.high else comparator.low
    reach = 4 * settings.first_step

    if end.quiet:
        return end.level + direction * 0.9 * settings.tolerance, "quiet"
    if end.disagrees:
        if end is point:
            return end.level + direction * min(reach, _crossing_step(comparator) * settings.tolerance), "crossing"
        return end.level + direction * settings.first_step, "widening"

    slope, source = _slope(comparator, tau, shared, settings)
    distance = abs(end.measure(tau, settings)) / slope
    step = float(np.clip(OVERSHOOT[source] * distance, settings.tolerance, reach))
    return end.level + direction * step, source


def _take(comparator, point):
    if point.high and (comparator.high is None or point.level < comparator.high.level):
        comparator.high = point
    if not point.high and (comparator.low is None or point.level > comparator.low.level):
        comparator.low = point
    comparator.points.append(point)


def _next_level(comparator, point, tau, shared, settings):
    width = comparator.width
    if width < settings.tolerance:
        comparator.widths.append(width)
        return 0.5 * (comparator.low.level + comparator.high.level), "bracket"
    if np.isfinite(width):
        following = _bracketed_step(comparator, point, tau, shared, settings)
    else:
        following = _open_step(comparator, point, tau, shared, settings)
    comparator.widths.append(width)
    return following


def update(comparators, indices, levels, crossings, crossed_high, decisions, settings):
    """Take one staircase's crossings and decisions for the comparators in indices, and set their next levels.

    A crossing is the time after the latch's evaluation start at which its
    split first reached the threshold, inf where it never did, and
    crossed_high tells whether latp was the higher output there. A
    decision is true when the input is above the trip point.
    """
    levels = np.asarray(levels, dtype=float)
    crossings = np.asarray(crossings, dtype=float)
    crossed_high = np.asarray(crossed_high)
    decisions = np.asarray(decisions)
    for name, values in [("levels", levels), ("crossings", crossings), ("crossed_high", crossed_high),
                         ("decisions", decisions)]:
        if values.ndim != 1:
            raise ValueError(f"{name} must hold one value for each comparator, not shape {values.shape}")
    if not (len(indices) == levels.size == crossings.size == crossed_high.size == decisions.size):
        raise ValueError(f"{len(indices)} comparators, {levels.size} levels, {crossings.size} crossings, "
                         f"{crossed_high.size} crossing signs and {decisions.size} decisions")
    if not np.all(np.isfinite(levels)):
        raise ValueError("levels must be finite")
    if np.any(np.isnan(crossings)) or np.any(crossings <= 0) or np.any(crossings == -np.inf):
        raise ValueError("crossings must be positive times, or inf where the split never reached the threshold")
    if decisions.dtype != bool or crossed_high.dtype != bool:
        raise ValueError("decisions and crossing signs must be true (input above the trip point) or false")
    if len(set(indices)) != len(indices):
        raise ValueError("a comparator appears twice in one staircase")

    # POINTS
    taken = []
    for index, level, crossing, sign, high in zip(indices, levels, crossings, crossed_high, decisions):
        comparator = comparators[index]
        if comparator.done:
            raise ValueError(f"comparator {index + 1} already has its trip point")
        point = Point(float(level), bool(high), float(crossing), bool(sign))
        _take(comparator, point)
        taken.append((comparator, point))

    # Latches of one corner regenerate alike, so the run's own time constant
    # and the median of the comparators' slopes stand in for a comparator
    # that has too few points of its own.
    tau = regeneration_tau(comparators, settings)
    slopes = [slope for slope in (_own_slope(comparator, tau, settings) for comparator in comparators)
              if slope is not None]
    shared = float(np.median(slopes)) if slopes else None

    # STEPS
    for comparator, point in taken:
        following, comparator.step = _next_level(comparator, point, tau, shared, settings)
        comparator.level = following
        if comparator.step == "bracket":
            comparator.trip = following
    return tau


def trips(comparators):
    values = np.array([comparator.trip for comparator in comparators])
    missing = np.flatnonzero(~np.isfinite(values))
    if missing.size:
        raise ValueError("no trip point for comparator " + ", ".join(str(index + 1) for index in missing))
    return values
