import numpy as np
import pytest

from calgray.blocks.preamp import (bandwidth, fit_error, fit_poles, log_interpolate, merge_sweeps, transfer_slope,
                                   two_pole)

FREQUENCY = np.logspace(6, np.log10(20e9), 173)


def test_fit_recovers_two_poles():
    response = two_pole(FREQUENCY, 7.2, 800e6, 7e9)
    gain, poles = fit_poles(FREQUENCY, response)
    assert gain == pytest.approx(7.2, rel=1e-6)
    assert poles[0] == pytest.approx(800e6, rel=1e-6)
    assert poles[1] == pytest.approx(7e9, rel=1e-6)
    assert fit_error(FREQUENCY, response, gain, poles) < 1e-6


def test_fit_orders_poles():
    response = two_pole(FREQUENCY, 5.0, 3e9, 600e6)
    _, poles = fit_poles(FREQUENCY, response)
    assert poles[0] < poles[1]


def test_fit_error_sees_a_zero():
    response = two_pole(FREQUENCY, 7.2, 800e6, 7e9) * (1 + 1j * FREQUENCY / 1.5e9)
    gain, poles = fit_poles(FREQUENCY, response)
    assert fit_error(FREQUENCY, response, gain, poles) > 0.05


def test_fit_refuses_a_short_band():
    with pytest.raises(ValueError, match="points"):
        fit_poles(FREQUENCY[:3], two_pole(FREQUENCY[:3], 7.0, 1e9, 5e9))


def test_bandwidth_of_one_pole():
    response = 6.0 / (1 + 1j * FREQUENCY / 700e6)
    assert bandwidth(FREQUENCY, response) == pytest.approx(700e6, rel=0.01)


def test_bandwidth_needs_a_fall():
    with pytest.raises(ValueError, match="3 dB"):
        bandwidth(FREQUENCY, np.full(FREQUENCY.size, 6.0 + 0j))


def test_slope_of_a_saturating_transfer():
    transfer_input = np.arange(-0.3, 0.3 + 1e-9, 2.5e-3)
    transfer_output = 1.0 * np.tanh(transfer_input * 7.0 / 1.0)
    assert transfer_slope(transfer_input, transfer_output) == pytest.approx(7.0, rel=0.01)


def test_slope_needs_points_near_balance():
    with pytest.raises(ValueError, match="balance"):
        transfer_slope(np.array([-0.3, 0.3]), np.array([-1.0, 1.0]))


def test_log_interpolation():
    frequency = np.array([1e5, 1e6, 1e7])
    assert log_interpolate(frequency, np.array([1.0, 0.1, 0.01]), 1e6) == pytest.approx(0.1)
    assert log_interpolate(frequency, np.array([1.0, 0.1, 0.01]), np.sqrt(10) * 1e5) == pytest.approx(np.sqrt(0.1))
    with pytest.raises(ValueError, match="outside"):
        log_interpolate(frequency, np.ones(3), 1e8)


def test_fine_sweep_replaces_the_middle_of_the_coarse_one():
    coarse_input = np.arange(-0.3, 0.3 + 1e-9, 0.02)
    fine_input = np.arange(-0.06, 0.06 + 1e-9, 0.005)
    coarse = {"transfer_input": coarse_input, "transfer_output": 7 * coarse_input + 1}
    fine = {"transfer_input": fine_input, "transfer_output": 7 * fine_input}
    transfer_input, transfer_output = merge_sweeps([coarse, fine], span=0.06)
    assert np.all(np.diff(transfer_input) > 0)
    assert transfer_input[0] == pytest.approx(-0.3) and transfer_input[-1] == pytest.approx(0.3)
    middle = np.abs(transfer_input) <= 0.06 + 1e-9
    assert np.count_nonzero(middle) == fine_input.size
    assert np.allclose(transfer_output[middle], 7 * transfer_input[middle])
