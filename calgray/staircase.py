"""Joint search of comparator trip points from latch splits on a staircase input."""
from dataclasses import dataclass, field

import numpy as np


@dataclass
class Settings:
    tolerance: float            # V, a trip is final once its correction or its bracket is smaller
    saturation: float           # V, splits at or beyond this carry their sign only
    slope: float                # V/V, split per volt of overdrive assumed until two points give one
    spacing: float              # V, closest two points may be to give a slope
    first_step: float           # V, step while no bracket is known
    stairs: int                 # most staircases before the search gives up


@dataclass
class Comparator:
    level: float                            # V, input for the next staircase
    low: float = -np.inf                    # V, highest input that decided low
    high: float = np.inf                    # V, lowest input that decided high
    slope: float = np.nan                   # V/V, from the last two points far enough apart
    points: list = field(default_factory=list)
    trip: float = np.nan
    last_step: float = np.nan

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


def _next_level(comparator, level, split, high, settings):
    # BRACKET
    # The latch's final decision brackets the trip point. The early split
    # only steers the next step, because near the trip its sign can differ.
    if high:
        comparator.high = min(comparator.high, level)
    else:
        comparator.low = max(comparator.low, level)
    bracketed = np.isfinite(comparator.low) and np.isfinite(comparator.high)
    if bracketed and comparator.high - comparator.low < settings.tolerance:
        return 0.5 * (comparator.low + comparator.high), True

    # SLOPE
    linear = [(v, s) for v, s in comparator.points if abs(s) < settings.saturation]
    # The nearest earlier point at least the spacing away: nearer ones are
    # lost in the simulator's noise, farther ones in the latch's curvature.
    spaced = [(v, s) for v, s in linear if abs(level - v) >= settings.spacing]
    if abs(split) < settings.saturation and spaced:
        previous_level, previous_split = min(spaced, key=lambda point: abs(level - point[0]))
        secant = (split - previous_split) / (level - previous_level)
        if secant > 0:
            comparator.slope = secant

    # INTERPOLATION
    if abs(split) < settings.saturation:
        slope = comparator.slope if np.isfinite(comparator.slope) else settings.slope
        guess = level - split / slope
        if not bracketed:
            reach = 4 * settings.first_step
            return float(np.clip(guess, level - reach, level + reach)), abs(guess - level) < reach
        if comparator.low < guess < comparator.high:
            return guess, True

        # Near the trip the split's zero can sit just outside the decisions'
        # bracket, so the step stops short of the end it would cross.
        margin = 0.5 * settings.tolerance
        return float(np.clip(guess, comparator.low + margin, comparator.high - margin)), False

    # BISECTION
    if bracketed:
        return 0.5 * (comparator.low + comparator.high), False
    widening = sum(abs(s) >= settings.saturation for _, s in comparator.points)
    return level + (-1 if high else 1) * settings.first_step * 2 ** widening, False


def update(comparators, indices, levels, splits, decisions, settings):
    """Take one staircase's splits and decisions for the comparators in indices, and set their next levels."""
    levels = np.asarray(levels, dtype=float)
    splits = np.asarray(splits, dtype=float)
    decisions = np.asarray(decisions)
    if not (len(indices) == levels.size == splits.size == decisions.size):
        raise ValueError(f"{len(indices)} comparators, {levels.size} levels, {splits.size} splits "
                         f"and {decisions.size} decisions")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(splits))):
        raise ValueError("levels and splits must be finite")
    if decisions.dtype != bool:
        raise ValueError("decisions must be true (input above the trip point) or false")
    for index, level, split, high in zip(indices, levels, splits, decisions):
        comparator = comparators[index]
        if comparator.done:
            raise ValueError(f"comparator {index + 1} already has its trip point")
        following, final = _next_level(comparator, float(level), float(split), bool(high), settings)
        comparator.points.append((float(level), float(split)))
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
