import numpy as np
import pytest

from calgray.blocks.slice import charge, decision_time, fit_regeneration, pooled_sigma, tap_shift
from calgray.wrdata import Waveforms

VDD = 1.8


# OFFSET SIGMA

def test_pooled_sigma_removes_each_tap_mean():
    rng = np.random.default_rng(3)
    draws = rng.normal(0.0, 1.5e-3, size=(8, 2))
    shifted = draws + np.array([3e-3, -2e-3])
    assert pooled_sigma(shifted) == pytest.approx(pooled_sigma(draws))


def test_pooled_sigma_matches_ddof_one_per_tap():
    per_seed = np.array([[1.0, 4.0], [2.0, 6.0], [3.0, 8.0]]) * 1e-3
    variances = per_seed.var(axis=0, ddof=1)
    assert pooled_sigma(per_seed) == pytest.approx(np.sqrt(variances.mean()))


def test_pooled_sigma_needs_two_samples():
    with pytest.raises(ValueError):
        pooled_sigma(np.zeros((1, 2)))


# REGENERATION

def test_fit_recovers_tau_of_a_straight_line():
    overdrives = np.array([10e-6, 30e-6, 100e-6, 300e-6, 1e-3])
    times = 100e-12 - 40e-12 * np.log(overdrives)
    tau, intercept, residual = fit_regeneration(overdrives, times)
    assert tau == pytest.approx(40e-12)
    assert intercept == pytest.approx(100e-12)
    assert residual == pytest.approx(0.0, abs=1e-18)


def test_fit_reports_a_bent_line():
    overdrives = np.array([10e-6, 100e-6, 1e-3])
    times = -40e-12 * np.log(overdrives) + np.array([0.0, 3e-12, 0.0])
    assert fit_regeneration(overdrives, times)[2] > 1e-12


def test_fit_rejects_time_rising_with_overdrive():
    with pytest.raises(ValueError):
        fit_regeneration([10e-6, 100e-6, 1e-3], [1e-10, 2e-10, 3e-10])


def test_decision_time_from_clock_edge_to_half_supply_split():
    time = np.linspace(0, 2e-9, 2001)
    clock = np.where(time < 0.5e-9, VDD, 0.0)
    split = np.clip((time - 0.5e-9) * 2e9, 0, 1) * VDD
    waves = Waveforms(time, {"clk": clock, "latp": VDD - split, "latn": np.full_like(time, VDD)})
    delay, edge = decision_time(waves, "clk", "latp", "latn", VDD)
    assert edge == pytest.approx(0.4995e-9, abs=1e-12)
    assert delay == pytest.approx(0.25e-9, abs=2e-12)


def test_decision_time_fails_for_an_unresolved_latch():
    time = np.linspace(0, 1e-9, 101)
    waves = Waveforms(time, {"clk": np.where(time < 0.2e-9, VDD, 0.0), "latp": np.full_like(time, 0.9),
                             "latn": np.full_like(time, 0.9)})
    with pytest.raises(ValueError):
        decision_time(waves, "clk", "latp", "latn", VDD)


# KICK-BACK

def test_charge_integrates_both_currents_over_the_window():
    time = np.linspace(0, 1e-9, 1001)
    waves = Waveforms(time, {"a": np.full_like(time, 2e-6), "b": np.full_like(time, 1e-6)})
    assert charge(waves, ("a", "b"), 0.2e-9, 0.7e-9) == pytest.approx(3e-6 * 0.5e-9)


def test_charge_rejects_a_window_outside_the_run():
    time = np.linspace(0, 1e-9, 11)
    waves = Waveforms(time, {"a": np.zeros_like(time)})
    with pytest.raises(ValueError):
        charge(waves, ("a",), 0.5e-9, 2e-9)


def test_tap_shift_of_a_uniform_load():
    # 31 equal currents into a ladder of 32 equal segments held at both ends
    resistance, current = 2.25, 1e-6
    conductance = 2 * np.eye(31) - np.eye(31, k=1) - np.eye(31, k=-1)
    voltages = np.linalg.solve(conductance / resistance, np.full(31, current))
    for tap in (1, 16, 31):
        assert tap_shift(current * 1e-9, 1e-9, tap, resistance) == pytest.approx(voltages[tap - 1])
