import numpy as np
import pytest

from calgray import staircase

LSB = 0.01875
TOLERANCE = 0.01 * LSB
TAU = 28e-12
REFERENCE = 195e-12
SETTINGS = staircase.Settings(tolerance=TOLERANCE, tau=TAU, reference=REFERENCE, first_step=4e-3, stairs=8)


def latch(levels, trips, tau=TAU, reference=REFERENCE, earliest=60e-12, deadline=550e-12, low_gain=1.0):
    """Crossing times of a regenerating latch: tau later for every factor of e less overdrive.

    Large overdrives cross no earlier than earliest, as the outputs must
    first fall. low_gain scales the overdrive below the trip, as a latch
    whose two sides regenerate from unequal starts.
    """
    overdrive = np.subtract(levels, trips)
    magnitude = np.abs(overdrive) * np.where(overdrive < 0, low_gain, 1.0)
    with np.errstate(divide="ignore"):
        crossing = reference - tau * np.log(magnitude / staircase.REFERENCE_OVERDRIVE)
    crossing = np.maximum(crossing, earliest)
    crossing[crossing > deadline] = np.inf
    return crossing, overdrive > 0


def search(trips, starts, settings=SETTINGS, jitter=0.0, **model):
    generator = np.random.default_rng(3)
    comparators = staircase.start(starts)
    stairs, tau = 0, None
    for _ in range(settings.stairs):
        indices = staircase.active(comparators)
        if not indices:
            break
        stairs += 1
        levels = np.array([comparators[i].level for i in indices])
        crossings, high = latch(levels, np.asarray(trips)[indices], **model)
        crossings = crossings + jitter * generator.normal(size=crossings.shape)
        tau = staircase.update(comparators, indices, levels, crossings, high, high, settings)
    return comparators, stairs, tau


def ladder(seed, sigma=3e-3):
    ideal = 1.0 + LSB * np.arange(1, 32)
    return ideal, ideal + np.random.default_rng(seed).normal(0, sigma, ideal.size)


def step_once(levels, trip, **model):
    comparators = staircase.start([levels[0]])
    for level in levels:
        crossing, high = latch([level], [trip], **model)
        staircase.update(comparators, [0], [level], crossing, high, high, SETTINGS)
    return comparators[0]


# MEASURE

@pytest.mark.parametrize("high", [True, False])
def test_measure_reads_as_overdrive(high):
    sign = 1.0 if high else -1.0
    at_reference = staircase.Point(1.3, high, REFERENCE, high)
    later = staircase.Point(1.3, high, REFERENCE + TAU * np.log(2), high)
    assert at_reference.measure(TAU, SETTINGS) == pytest.approx(sign * 1e-3)
    assert later.measure(TAU, SETTINGS) == pytest.approx(sign * 0.5e-3)
    assert staircase.Point(1.3, high, np.inf, high).measure(TAU, SETTINGS) == 0.0


def split_wave(begin, overdrive, tau=20e-12, vdd=1.8, stop=2e-9, points=4001):
    """clk_b rising at begin and a split that regenerates from overdrive, limited at the rails."""
    time = np.linspace(0, stop, points)
    clock = vdd * np.clip((time - begin) / 20e-12 + 0.5, 0, 1)
    growth = np.exp(np.clip(time - begin, 0, None) / tau)
    split = vdd * np.tanh(overdrive * growth / vdd) * (time > begin)
    return time, split, clock


@pytest.mark.parametrize("overdrive", [-1e-3, 1e-3, 4e-3])
def test_crossing_of_a_regenerating_split(overdrive):
    begin, tau = 0.7e-9, 20e-12
    time, split, clock = split_wave(begin, overdrive, tau)
    # |split| = vdd/2 where tanh(x) = 1/2
    expected = tau * np.log(1.8 * np.arctanh(0.5) / abs(overdrive))
    start, crossing, high = staircase.regeneration_crossing(time, split, clock, 1.8, 0.5e-9, 1.6e-9)
    assert start == pytest.approx(begin, abs=1e-13)
    assert crossing == pytest.approx(expected, abs=0.3e-12)
    assert high == (overdrive > 0)


def test_crossing_takes_the_edge_in_its_window():
    # two evaluation starts, in either order of their splits' sizes
    for first, second in [(1e-3, 4e-3), (4e-3, 1e-3)]:
        early = split_wave(0.3e-9, first)
        late = split_wave(1.3e-9, second)
        time = early[0]
        split = np.where(time < 1.2e-9, early[1], late[1])
        clock = np.where(time < 1.2e-9, early[2], late[2] * (time > 1.2e-9))
        clock[(time > 0.8e-9) & (time < 1.2e-9)] = 0.0
        start, crossing, _ = staircase.regeneration_crossing(time, split, clock, 1.8, 1.2e-9, 1.9e-9)
        assert start == pytest.approx(1.3e-9, abs=1e-13)
        expected = 20e-12 * np.log(1.8 * np.arctanh(0.5) / second)
        assert crossing == pytest.approx(expected, abs=0.3e-12)


def test_split_short_of_the_threshold_never_crosses():
    time, split, clock = split_wave(0.7e-9, 1e-9)
    _, crossing, high = staircase.regeneration_crossing(time, split, clock, 1.8, 0.5e-9, 1.05e-9)
    assert crossing == np.inf and high


def test_garbled_waveforms_are_refused():
    time, split, clock = split_wave(0.7e-9, 1e-3)
    garbled = split.copy()
    garbled[10] = np.nan
    with pytest.raises(ValueError, match="finite"):
        staircase.regeneration_crossing(time, garbled, clock, 1.8, 0.5e-9, 1.6e-9)
    with pytest.raises(ValueError, match="does not rise"):
        staircase.regeneration_crossing(time, split, np.zeros_like(clock), 1.8, 0.5e-9, 1.6e-9)
    with pytest.raises(ValueError, match="does not rise"):
        staircase.regeneration_crossing(time, split, clock, 1.8, 0.8e-9, 1.6e-9)
    with pytest.raises(ValueError, match="already above"):
        staircase.regeneration_crossing(time, np.full_like(split, -1.7), clock, 1.8, 0.5e-9, 1.6e-9)
    with pytest.raises(ValueError, match="shapes"):
        staircase.regeneration_crossing(time, split[:-1], clock, 1.8, 0.5e-9, 1.6e-9)
    with pytest.raises(ValueError, match="shapes"):
        staircase.regeneration_crossing(time, np.vstack([split, split]), clock, 1.8, 0.5e-9, 1.6e-9)
    with pytest.raises(ValueError, match="does not fit"):
        staircase.regeneration_crossing(time, split, clock, 1.8, 0.5e-9, 2.5e-9)
    with pytest.raises(ValueError, match="increase"):
        staircase.regeneration_crossing(time[::-1], split, clock, 1.8, 0.5e-9, 1.6e-9)


# STEPS

@pytest.mark.parametrize("overdrive", [-1.5e-3, 1.5e-3])
def test_assumed_slope_steps_twice_the_distance(overdrive):
    # a measure that reads true steps to the mirror of the trip, so a
    # factor of 2 in the step or a swapped sign shows here
    comparator = step_once([1.3 + overdrive], 1.3)
    assert comparator.level == pytest.approx(1.3 - overdrive, abs=1e-7)
    assert comparator.step == "assumed"


@pytest.mark.parametrize("below, above", [(1e-3, 3e-3), (3e-3, 1e-3)])
@pytest.mark.parametrize("low_first", [True, False])
def test_regula_falsi_straddles_the_trip(below, above, low_first):
    # the next level lies past the trip, away from the nearer end, in
    # either order of the two ends
    levels = [1.3 - below, 1.3 + above]
    if not low_first:
        levels.reverse()
    comparator = step_once(levels, 1.3)
    direction = 1 if below < above else -1
    assert comparator.step == "secant"
    assert comparator.level == pytest.approx(1.3 + direction * staircase.STRADDLE * TOLERANCE,
                                             abs=0.05 * TOLERANCE)


def test_quiet_latch_closes_the_bracket():
    comparators = staircase.start([1.3])
    staircase.update(comparators, [0], [1.3], [np.inf], [True], [True], SETTINGS)
    assert comparators[0].step == "quiet"
    assert 1.3 - comparators[0].level == pytest.approx(0.9 * TOLERANCE)
    staircase.update(comparators, [0], [comparators[0].level], [np.inf], [False], [False], SETTINGS)
    assert staircase.trips(comparators)[0] == pytest.approx(1.3 - 0.45 * TOLERANCE)


def test_disagreeing_crossing_steps_across_then_bisects():
    # the step across a point whose crossing has the other sign doubles
    # until it would pass the middle of the bracket
    comparator = step_once([1.2995, 1.31], 1.3)
    comparators = [comparator]
    crossings = []
    for _ in range(3):
        level = comparator.level if crossings else 1.3012
        staircase.update(comparators, [0], [level], [200e-12], [False], [True], SETTINGS)
        crossings.append(level - comparator.level)
    assert crossings[:2] == pytest.approx([0.9 * TOLERANCE, 1.8 * TOLERANCE])
    assert comparator.step == "bisection"
    assert comparator.level == pytest.approx(0.5 * (1.2995 + 1.3012 - 2.7 * TOLERANCE))


# REGENERATION TIME CONSTANT

@pytest.mark.parametrize("tau", [TAU / 2, 2 * TAU])
def test_run_learns_its_own_time_constant(tau):
    ideal, trips = ladder(5)
    _, _, learnt = search(trips, ideal, tau=tau)
    assert learnt == pytest.approx(tau, rel=0.05)


def test_time_constant_ignores_point_order_and_far_side():
    # pairs in either order give the same estimate, and points on opposite
    # sides never pair
    forward = step_once([1.3 - 8e-3, 1.3 - 1e-3, 1.3 + 0.05e-3, 1.3 - 0.05e-3], 1.3, tau=20e-12)
    backward = step_once([1.3 - 1e-3, 1.3 - 8e-3, 1.3 + 0.05e-3, 1.3 - 0.05e-3], 1.3, tau=20e-12)
    for comparator in (forward, backward):
        assert staircase.regeneration_tau([comparator], SETTINGS) == pytest.approx(20e-12, rel=0.02)
    lone = step_once([1.3 - 0.5e-3, 1.3 + 4e-3], 1.3, tau=20e-12)
    assert staircase.regeneration_tau([lone], SETTINGS) == TAU


# CONVERGENCE

@pytest.mark.parametrize("seed", [7, 8])
def test_offsets_converge(seed):
    ideal, trips = ladder(seed)
    assert np.any(trips > ideal) and np.any(trips < ideal)
    comparators, stairs, _ = search(trips, ideal, jitter=1e-12)
    assert np.max(np.abs(staircase.trips(comparators) - trips)) < 0.5 * TOLERANCE
    assert stairs <= 6


@pytest.mark.parametrize("tau", [TAU / 2, 2 * TAU])
def test_time_constant_wrong_by_two_still_converges(tau):
    ideal, trips = ladder(5)
    comparators, stairs, _ = search(trips, ideal, tau=tau, jitter=1e-12)
    assert np.max(np.abs(staircase.trips(comparators) - trips)) < 0.5 * TOLERANCE
    assert stairs <= 7


@pytest.mark.parametrize("low_gain", [0.8, 1.25])
def test_unequal_sides_converge(low_gain):
    # sides 6 ps apart at equal overdrive, twice the difference at tt_27C_1v80
    ideal, trips = ladder(11)
    comparators, stairs, _ = search(trips, ideal, low_gain=low_gain, jitter=1e-12)
    assert np.max(np.abs(staircase.trips(comparators) - trips)) < 0.5 * TOLERANCE
    assert stairs <= 8


@pytest.mark.parametrize("offset", [-40e-3, 40e-3])
def test_far_trip_widens_then_converges(offset):
    comparators, _, _ = search([1.3 + offset], [1.3])
    assert staircase.trips(comparators)[0] == pytest.approx(1.3 + offset, abs=0.5 * TOLERANCE)


# FAILURES

def test_unconverged_search_has_no_trip():
    settings = staircase.Settings(TOLERANCE, TAU, REFERENCE, 4e-3, stairs=2)
    comparators, _, _ = search([1.3 + 0.02], [1.3], settings)
    with pytest.raises(ValueError, match="no trip point for comparator 1"):
        staircase.trips(comparators)


def test_swapped_crossing_sign_leaves_no_steering():
    # crossings read the wrong way round only step across, so five
    # staircases cannot close a bracket of 2 mV
    comparators = staircase.start([1.299])
    for level in [1.299, 1.301, 1.3005, 1.2995, 1.3004]:
        if comparators[0].done:
            break
        crossing, high = latch([level], [1.3])
        staircase.update(comparators, [0], [level], crossing, ~high, high, SETTINGS)
    assert all(point.disagrees for point in comparators[0].points)
    with pytest.raises(ValueError):
        staircase.trips(comparators)


def test_garbled_crossings_are_refused():
    comparators = staircase.start([1.3, 1.32])
    crossings, high = latch([1.3, 1.32], [1.31, 1.31])
    with pytest.raises(ValueError, match="positive times"):
        staircase.update(comparators, [0, 1], [1.3, 1.32], [np.nan, crossings[1]], high, high, SETTINGS)
    with pytest.raises(ValueError, match="positive times"):
        staircase.update(comparators, [0, 1], [1.3, 1.32], [-1e-12, crossings[1]], high, high, SETTINGS)
    with pytest.raises(ValueError, match="2 comparators, 2 levels, 1 crossings"):
        staircase.update(comparators, [0, 1], [1.3, 1.32], crossings[:1], high, high, SETTINGS)
    with pytest.raises(ValueError, match="shape"):
        staircase.update(comparators, [0, 1], [1.3, 1.32], np.vstack([crossings, crossings]), high, high,
                         SETTINGS)
    with pytest.raises(ValueError, match="true"):
        staircase.update(comparators, [0, 1], [1.3, 1.32], crossings, high, [1.7, 0.1], SETTINGS)
    with pytest.raises(ValueError, match="twice"):
        staircase.update(comparators, [0, 0], [1.3, 1.32], crossings, high, high, SETTINGS)
    assert all(not comparator.points for comparator in comparators)


def test_empty_start_is_refused():
    with pytest.raises(ValueError):
        staircase.start([])
