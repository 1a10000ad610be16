import numpy as np
import pytest

from calgray import staircase

LSB = 0.01875
SETTINGS = staircase.Settings(tolerance=0.01 * LSB, saturation=1.0, slope=60.0, spacing=0.3e-3, first_step=4e-3,
                              stairs=8)


def latch_split(level, trip, gain=110.0, swing=1.8):
    """Split of a regenerating latch a fixed time after sampling: linear near the trip, then saturating."""
    return swing / 2 * np.tanh(2 * gain * (level - trip) / swing)


def search(trips, starts, settings=SETTINGS, gain=110.0, early=0.0, noise=0.0):
    """Early splits cross zero at trip + early, with noise; decisions switch at trip."""
    generator = np.random.default_rng(3)
    comparators = staircase.start(starts)
    stairs = 0
    for _ in range(settings.stairs):
        indices = staircase.active(comparators)
        if not indices:
            break
        stairs += 1
        levels = np.array([comparators[i].level for i in indices])
        trip = np.asarray(trips)[indices]
        splits = latch_split(levels, trip + early, gain) + noise * generator.normal(size=levels.size)
        staircase.update(comparators, indices, levels, splits, levels > trip, settings)
    return comparators, stairs


# CONVERGENCE

def test_offsets_within_linear_range():
    ideal = 1.0 + LSB * np.arange(1, 32)
    offsets = np.random.default_rng(7).normal(0, 2.2e-3, ideal.size)
    comparators, stairs = search(ideal + offsets, ideal)
    assert np.max(np.abs(staircase.trips(comparators) - (ideal + offsets))) < 0.01 * LSB
    assert stairs <= 4


def test_early_split_disagreeing_with_the_decision():
    # a split that crosses zero 0.2 mV off the decision, with 0.02 V of
    # numerical noise, still ends inside the decisions' bracket
    ideal = 1.0 + LSB * np.arange(1, 32)
    offsets = np.random.default_rng(11).normal(0, 5e-3, ideal.size)
    comparators, _ = search(ideal + offsets, ideal, early=0.2e-3, noise=0.02)
    assert np.max(np.abs(staircase.trips(comparators) - (ideal + offsets))) < 0.02 * LSB


@pytest.mark.parametrize("offset", [-21e-3, 21e-3])
def test_saturated_start_falls_back_to_bracketing(offset):
    comparators, _ = search([1.3 + offset], [1.3])
    assert staircase.trips(comparators)[0] == pytest.approx(1.3 + offset, abs=0.01 * LSB)
    assert len(comparators[0].points) > 2


@pytest.mark.parametrize("gain", [30.0, 400.0])
def test_slope_far_from_the_first_guess(gain):
    comparators, _ = search([1.3021, 1.2987], [1.3, 1.3], gain=gain)
    assert np.allclose(staircase.trips(comparators), [1.3021, 1.2987], atol=0.01 * LSB)


def test_split_sign_sets_the_direction():
    comparators = staircase.start([1.3])
    staircase.update(comparators, [0], [1.3], [0.9], [True], SETTINGS)
    assert comparators[0].level < 1.3 and comparators[0].high == 1.3
    comparators = staircase.start([1.3])
    staircase.update(comparators, [0], [1.3], [-0.9], [False], SETTINGS)
    assert comparators[0].level > 1.3 and comparators[0].low == 1.3


# FAILURES

def test_unconverged_search_has_no_trip():
    comparators, _ = search([1.3 + 0.2], [1.3], staircase.Settings(0.01 * LSB, 1.0, 60.0, 0.3e-3, 4e-3, stairs=3))
    with pytest.raises(ValueError, match="no trip point for comparator 1"):
        staircase.trips(comparators)


def test_garbled_splits_are_refused():
    comparators = staircase.start([1.3, 1.32])
    with pytest.raises(ValueError, match="finite"):
        staircase.update(comparators, [0, 1], [1.3, 1.32], [0.1, np.nan], [True, False], SETTINGS)
    with pytest.raises(ValueError, match="2 comparators, 2 levels, 1 splits"):
        staircase.update(comparators, [0, 1], [1.3, 1.32], [0.1], [True, False], SETTINGS)
    with pytest.raises(ValueError, match="decisions"):
        staircase.update(comparators, [0, 1], [1.3, 1.32], [0.1, 0.2], [1.7, 0.1], SETTINGS)


def test_swapped_decision_sign_never_converges():
    # decisions read from the wrong latch side walk away from the trip point
    comparators = staircase.start([1.3])
    for _ in range(SETTINGS.stairs):
        if not staircase.active(comparators):
            break
        level = comparators[0].level
        split = latch_split(np.array([level]), 1.3021)
        staircase.update(comparators, [0], [level], -split, [level < 1.3021], SETTINGS)
    with pytest.raises(ValueError):
        staircase.trips(comparators)


def test_empty_start_is_refused():
    with pytest.raises(ValueError):
        staircase.start([])
