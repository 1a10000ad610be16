import numpy as np
import pytest

from calgray import staircase

LSB = 0.01875
TOLERANCE = 0.01 * LSB
DELAYS = np.arange(40e-12, 301e-12, 20e-12)
TAU = 25e-12
GAIN = 5.0 * np.exp((DELAYS - 60e-12) / TAU)
SETTINGS = staircase.Settings(tolerance=TOLERANCE, saturation=0.1, floor=5e-3, slopes=tuple(GAIN),
                              first_step=4e-3, stairs=8)


def output_split(levels, zeros, tau=TAU, swing=1.8, bump=0.0):
    """latp - latn of a StrongARM at each read time: linear, then limited at the rails.

    bump adds a split of fixed sign early in evaluation, as the outputs fall
    together, which fades as regeneration takes over.
    """
    overdrive = np.subtract(levels, zeros)[:, None]
    gain = 5.0 * np.exp((DELAYS - 60e-12) / tau)
    early = bump * np.exp(-(DELAYS - 40e-12) / 30e-12)
    return swing * np.tanh((gain * overdrive + early) / swing)


def search(trips, starts, settings=SETTINGS, early=0.0, noise=0.0, sign=1.0, **latch):
    """Reads cross zero at trip + early, with noise; decisions switch at trip."""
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
        reads = output_split(levels, trip + early, **latch)
        reads = sign * reads + noise * generator.normal(size=reads.shape)
        staircase.update(comparators, indices, levels, reads, levels > trip, settings)
    return comparators, stairs


def ladder(seed, sigma=2e-3):
    ideal = 1.0 + LSB * np.arange(1, 32)
    return ideal, ideal + np.random.default_rng(seed).normal(0, sigma, ideal.size)


# READ CHOICE

def test_latest_read_short_of_saturation():
    reads = [1e-3, 8e-3, 0.02, 0.05, 0.2, 0.5]
    assert staircase.usable_reads(reads, True, SETTINGS) == ((1, 2, 3), True)
    assert staircase.usable_reads([-value for value in reads], False, SETTINGS) == ((1, 2, 3), True)
    assert staircase.usable_reads([0.2, 0.5], True, SETTINGS) == ((), True)


def test_reads_before_the_last_wrong_sign_are_dropped():
    # an early split against the decision, then regeneration
    assert staircase.usable_reads([0.01, 0.02, -0.006, -0.03, -0.06], False, SETTINGS) == ((2, 3, 4), False)
    assert staircase.usable_reads([-0.01, 0.006, 0.02, 0.04], True, SETTINGS) == ((1, 2, 3), False)
    assert staircase.usable_reads([0.01, 0.02, 0.04], False, SETTINGS) == ((), False)


def test_reads_under_the_floor_are_skipped():
    assert staircase.usable_reads([1e-3, -3e-3, 2e-3], True, SETTINGS) == ((), False)
    assert staircase.usable_reads([-3e-3, 1e-3, 0.02], True, SETTINGS) == ((2,), False)


# STEPS

@pytest.mark.parametrize("overdrive", [-1.5e-3, 1.5e-3])
def test_assumed_slope_steps_twice_the_distance(overdrive):
    # a linear latch with the assumed slopes steps to the mirror of the
    # trip, so a factor of 2 in the step or a swapped sign shows here
    comparators = staircase.start([1.3 + overdrive])
    reads = output_split([1.3 + overdrive], [1.3])
    staircase.update(comparators, [0], [1.3 + overdrive], reads, [overdrive > 0], SETTINGS)
    assert comparators[0].level == pytest.approx(1.3 - overdrive, abs=1e-7)
    assert comparators[0].step == "assumed"


@pytest.mark.parametrize("below, above", [(1e-3, 3e-3), (3e-3, 1e-3)])
@pytest.mark.parametrize("low_first", [True, False])
def test_regula_falsi_straddles_the_trip(below, above, low_first):
    # the next level lies past the trip, away from the nearer end, in
    # either order of the two ends
    points = [(1.3 - below, False), (1.3 + above, True)]
    if not low_first:
        points.reverse()
    comparators = staircase.start([points[0][0]])
    for level, high in points:
        staircase.update(comparators, [0], [level], output_split([level], [1.3]), [high], SETTINGS)
    direction = 1 if below < above else -1
    assert comparators[0].step == "secant"
    assert comparators[0].level == pytest.approx(1.3 + direction * staircase.STRADDLE * TOLERANCE,
                                                 abs=0.05 * TOLERANCE)


def test_quiet_reads_close_the_bracket():
    comparators = staircase.start([1.3])
    staircase.update(comparators, [0], [1.3], np.full((1, DELAYS.size), 1e-3), [True], SETTINGS)
    assert 1.3 - comparators[0].level == pytest.approx(0.9 * TOLERANCE)
    staircase.update(comparators, [0], [comparators[0].level], np.full((1, DELAYS.size), -1e-3), [False],
                     SETTINGS)
    assert staircase.trips(comparators)[0] == pytest.approx(1.3 - 0.45 * TOLERANCE)


def test_wrong_sign_read_steps_across_then_bisects():
    # the step across a disagreeing point doubles until it would pass the
    # middle of the bracket
    comparators = staircase.start([1.2995])
    staircase.update(comparators, [0], [1.2995], output_split([1.2995], [1.3]), [False], SETTINGS)
    staircase.update(comparators, [0], [1.31], output_split([1.31], [1.3]), [True], SETTINGS)
    crossings = []
    for _ in range(3):
        level = comparators[0].level if crossings else 1.3012
        staircase.update(comparators, [0], [level], -output_split([level], [1.3]), [True], SETTINGS)
        crossings.append(level - comparators[0].level)
    assert crossings[:2] == pytest.approx([0.9 * TOLERANCE, 1.8 * TOLERANCE])
    assert comparators[0].step == "bisection"
    assert comparators[0].level == pytest.approx(0.5 * (1.2995 + 1.3012 - 2.7 * TOLERANCE))


# CONVERGENCE

def test_offsets_converge():
    ideal, trips = ladder(7)
    comparators, stairs = search(trips, ideal, noise=1e-4, bump=4e-3)
    assert np.max(np.abs(staircase.trips(comparators) - trips)) < 0.5 * TOLERANCE
    assert stairs <= 6


@pytest.mark.parametrize("tau", [TAU / 2, 2 * TAU])
def test_latch_faster_or_slower_than_assumed(tau):
    ideal, trips = ladder(5)
    comparators, stairs = search(trips, ideal, tau=tau, noise=1e-4)
    assert np.max(np.abs(staircase.trips(comparators) - trips)) < 0.5 * TOLERANCE
    assert stairs <= 7


@pytest.mark.parametrize("early", [-0.15e-3, 0.15e-3])
def test_read_zero_offset_from_the_decision(early):
    # reads that cross zero 0.8 tolerance off the decision still end within
    # the decisions' bracket
    ideal, trips = ladder(11)
    comparators, stairs = search(trips, ideal, early=early, noise=1e-4)
    assert np.max(np.abs(staircase.trips(comparators) - trips)) < 0.5 * TOLERANCE
    assert stairs <= 6


@pytest.mark.parametrize("offset", [-60e-3, 60e-3])
def test_saturated_start_widens_then_converges(offset):
    comparators, _ = search([1.3 + offset], [1.3])
    assert staircase.trips(comparators)[0] == pytest.approx(1.3 + offset, abs=0.5 * TOLERANCE)
    assert not comparators[0].points[0].usable


# FAILURES

def test_unconverged_search_has_no_trip():
    settings = staircase.Settings(TOLERANCE, 0.1, 5e-3, SETTINGS.slopes, 4e-3, stairs=2)
    comparators, _ = search([1.3 + 0.02], [1.3], settings)
    with pytest.raises(ValueError, match="no trip point for comparator 1"):
        staircase.trips(comparators)


def test_swapped_read_sign_leaves_only_bisection():
    # reads taken the wrong way round never steer, so five staircases of
    # bisection cannot reach the tolerance
    settings = staircase.Settings(TOLERANCE, 0.1, 5e-3, SETTINGS.slopes, 4e-3, stairs=5)
    comparators, _ = search([1.3021], [1.3], settings, sign=-1.0)
    assert all(not point.usable for point in comparators[0].points)
    with pytest.raises(ValueError):
        staircase.trips(comparators)


def test_garbled_reads_are_refused():
    comparators = staircase.start([1.3, 1.32])
    reads = output_split([1.3, 1.32], [1.31, 1.31])
    garbled = reads.copy()
    garbled[1, 2] = np.nan
    with pytest.raises(ValueError, match="finite"):
        staircase.update(comparators, [0, 1], [1.3, 1.32], garbled, [False, True], SETTINGS)
    with pytest.raises(ValueError, match="2 comparators, 2 levels, 1 rows"):
        staircase.update(comparators, [0, 1], [1.3, 1.32], reads[:1], [False, True], SETTINGS)
    with pytest.raises(ValueError, match="read times"):
        staircase.update(comparators, [0, 1], [1.3, 1.32], reads[:, :-1], [False, True], SETTINGS)
    with pytest.raises(ValueError, match="read times"):
        staircase.update(comparators, [0, 1], [1.3, 1.32], reads[:, 0], [False, True], SETTINGS)
    with pytest.raises(ValueError, match="decisions"):
        staircase.update(comparators, [0, 1], [1.3, 1.32], reads, [1.7, 0.1], SETTINGS)


def test_empty_start_is_refused():
    with pytest.raises(ValueError):
        staircase.start([])
