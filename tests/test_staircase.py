import numpy as np
import pytest

from calgray import staircase

LSB = 0.01875
DELAYS = np.array([0.0, 10e-12, 20e-12, 40e-12, 60e-12, 80e-12])
GAIN = 5.0
TAU = 15e-12
SETTINGS = staircase.Settings(tolerance=0.01 * LSB, saturation=0.1, floor=5e-6,
                              slopes=tuple(GAIN * np.exp(DELAYS / TAU)), spacing=0.3e-3, first_step=4e-3, stairs=8)


def inner_split(levels, trips, gain=GAIN, tau=TAU, swing=0.3):
    """Drain split of a StrongARM input pair at each read time: linear, then limited, then collapsing once decided."""
    overdrive = np.subtract(levels, trips)[:, None]
    linear = gain * np.exp(DELAYS / tau) * overdrive
    limited = swing * np.tanh(linear / swing)
    size = np.maximum(np.abs(linear), 1e-30)
    return np.where(size > 2 * swing, limited * 2 * swing / size, limited)


def search(trips, starts, settings=SETTINGS, early=0.0, noise=0.0, **latch):
    """Early reads cross zero at trip + early, with noise; decisions switch at trip."""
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
        reads = inner_split(levels, trip + early, **latch) + noise * generator.normal(size=(levels.size, DELAYS.size))
        staircase.update(comparators, indices, levels, reads, levels > trip, settings)
    return comparators, stairs


# READ CHOICE

def test_latest_read_short_of_saturation():
    assert staircase.steering_read([1e-6, 1e-3, 0.02, 0.05, 0.2], SETTINGS) == (3, True)
    assert staircase.steering_read([-1e-6, -1e-3, -0.02, -0.05, -0.2], SETTINGS) == (3, True)
    assert staircase.steering_read([0.2, 0.05, 0.02], SETTINGS) == (None, True)


def test_shrinking_read_ends_the_choice():
    assert staircase.steering_read([0.01, 0.05, 0.02], SETTINGS) == (1, False)
    assert staircase.steering_read([0.05, 0.01], SETTINGS) == (0, False)
    assert staircase.steering_read([0.01, 0.05], SETTINGS) == (1, False)


def test_reads_under_the_floor_are_ignored():
    assert staircase.steering_read([1e-6, -3e-6, 2e-6], SETTINGS) == (None, False)
    assert staircase.steering_read([3e-6, 1e-6, 2e-3], SETTINGS) == (2, False)


# STEPS

def test_known_slope_lands_on_the_trip():
    # a linear latch with the assumed slopes steps straight onto the trip,
    # so a factor of 2 in the step or a swapped sign shows here
    for overdrive in [-1e-3, 1e-3]:
        comparators = staircase.start([1.3 + overdrive])
        reads = np.array([GAIN * np.exp(DELAYS / TAU) * overdrive])
        staircase.update(comparators, [0], [1.3 + overdrive], reads, [overdrive > 0], SETTINGS)
        assert comparators[0].level == pytest.approx(1.3, abs=1e-9)
        assert comparators[0].read == 3


def test_read_sign_sets_the_direction():
    comparators = staircase.start([1.3])
    staircase.update(comparators, [0], [1.3], inner_split([1.3], [1.29]), [True], SETTINGS)
    assert comparators[0].level < 1.3 and comparators[0].high == 1.3
    comparators = staircase.start([1.3])
    staircase.update(comparators, [0], [1.3], inner_split([1.3], [1.31]), [False], SETTINGS)
    assert comparators[0].level > 1.3 and comparators[0].low == 1.3


def test_floor_reads_close_the_bracket():
    comparators = staircase.start([1.3])
    staircase.update(comparators, [0], [1.3], np.full((1, DELAYS.size), 1e-6), [True], SETTINGS)
    assert 1.3 - comparators[0].level == pytest.approx(0.5 * SETTINGS.tolerance)
    assert not comparators[0].slopes


# CONVERGENCE

def test_offsets_converge():
    ideal = 1.0 + LSB * np.arange(1, 32)
    offsets = np.random.default_rng(7).normal(0, 5e-3, ideal.size)
    comparators, stairs = search(ideal + offsets, ideal, noise=2e-6)
    assert np.max(np.abs(staircase.trips(comparators) - (ideal + offsets))) < 0.01 * LSB
    assert stairs <= 5


@pytest.mark.parametrize("tau", [TAU / 2, 2 * TAU])
def test_latch_faster_or_slower_than_assumed(tau):
    ideal = 1.0 + LSB * np.arange(1, 32)
    offsets = np.random.default_rng(5).normal(0, 5e-3, ideal.size)
    comparators, _ = search(ideal + offsets, ideal, tau=tau, noise=2e-6)
    assert np.max(np.abs(staircase.trips(comparators) - (ideal + offsets))) < 0.01 * LSB


def test_collapse_without_saturation():
    # with saturation out of reach, only the shrinking test keeps the search
    # off reads taken after the decision
    settings = staircase.Settings(0.01 * LSB, 10.0, 5e-6, SETTINGS.slopes, 0.3e-3, 4e-3, stairs=8)
    comparators, _ = search([1.3123, 1.2911], [1.3, 1.3], settings)
    assert np.allclose(staircase.trips(comparators), [1.3123, 1.2911], atol=0.01 * LSB)


def test_early_read_disagreeing_with_the_decision():
    # reads that cross zero 0.2 mV off the decision still end inside the
    # decisions' bracket
    ideal = 1.0 + LSB * np.arange(1, 32)
    offsets = np.random.default_rng(11).normal(0, 5e-3, ideal.size)
    comparators, _ = search(ideal + offsets, ideal, early=0.2e-3, noise=2e-6)
    assert np.max(np.abs(staircase.trips(comparators) - (ideal + offsets))) < 0.02 * LSB


@pytest.mark.parametrize("offset", [-25e-3, 25e-3])
def test_saturated_start_falls_back_to_bracketing(offset):
    comparators, _ = search([1.3 + offset], [1.3])
    assert staircase.trips(comparators)[0] == pytest.approx(1.3 + offset, abs=0.01 * LSB)
    assert comparators[0].points[0][2] is None


# FAILURES

def test_unconverged_search_has_no_trip():
    settings = staircase.Settings(0.01 * LSB, 0.1, 5e-6, SETTINGS.slopes, 0.3e-3, 4e-3, stairs=2)
    comparators, _ = search([1.3 + 0.2], [1.3], settings)
    with pytest.raises(ValueError, match="no trip point for comparator 1"):
        staircase.trips(comparators)


def test_garbled_reads_are_refused():
    comparators = staircase.start([1.3, 1.32])
    reads = inner_split([1.3, 1.32], [1.31, 1.31])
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


def test_swapped_read_sign_never_converges():
    # reads taken from the wrong drain walk away from the trip point
    comparators = staircase.start([1.3])
    for _ in range(SETTINGS.stairs):
        if not staircase.active(comparators):
            break
        level = comparators[0].level
        staircase.update(comparators, [0], [level], -inner_split([level], [1.3021]), [level > 1.3021], SETTINGS)
    with pytest.raises(ValueError):
        staircase.trips(comparators)


def test_empty_start_is_refused():
    with pytest.raises(ValueError):
        staircase.start([])
