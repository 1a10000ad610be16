import numpy as np
import pytest

from calgray.blocks.ladder import fit_coupling, pin_slope, source_resistance, spice_number

TAPS = 31


def sine_edges(count, frequency=61 / 128 * 400e6, period=2.5e-9):
    time = 3.5e-9 + period * np.arange(count)
    level = 1.3 + 0.29 * np.sin(2 * np.pi * frequency * time)
    slope = 0.29 * 2 * np.pi * frequency * np.cos(2 * np.pi * frequency * time)
    return level, slope


def test_fit_recovers_planted_coefficients():
    level, slope = sine_edges(14)
    taps = np.arange(1, TAPS + 1)
    planted = (1e-11 * np.sin(np.pi * taps / 32), 2e-3 * (taps - 16) / 16, 1e-4 * np.ones(TAPS))
    deviation = (np.outer(slope, planted[0]) + np.outer(level - 1.3, planted[1]) + planted[2])
    fitted_slope, fitted_level, fitted_constant, residual = fit_coupling(deviation, level, slope)
    assert fitted_slope[0] == pytest.approx(planted[0], rel=1e-9, abs=1e-20)
    assert fitted_slope[1:] == pytest.approx(np.zeros((2, TAPS)), abs=1e-18)
    assert fitted_level == pytest.approx(planted[1], rel=1e-9, abs=1e-15)
    assert fitted_constant == pytest.approx(planted[2], rel=1e-9)
    assert residual < 1e-12


def test_fit_residual_is_rms_of_what_the_terms_cannot_follow():
    level, slope = sine_edges(16)
    rng = np.random.default_rng(3)
    noise = rng.normal(0, 1e-4, size=(level.size, TAPS))
    deviation = np.outer(slope, np.full(TAPS, 8e-12)) + noise
    _, _, _, residual = fit_coupling(deviation, level, slope)

    # five coefficients a tap take out part of the noise
    assert 0.6e-4 < residual < np.sqrt(np.mean(noise ** 2))


def test_fit_refuses_too_few_edges_and_a_still_input():
    level, slope = sine_edges(3)
    with pytest.raises(ValueError, match="edges"):
        fit_coupling(np.zeros((3, TAPS)), level, slope)
    with pytest.raises(ValueError, match="singular"):
        fit_coupling(np.zeros((6, TAPS)), np.full(6, 1.3), np.ones(6))


def test_pin_slope_of_a_line_and_a_sine():
    time = np.arange(0, 10e-9, 10e-12)
    level, slope = pin_slope(time, 1.0 + 2e8 * time, [2e-9, 5.005e-9])
    assert level == pytest.approx([1.4, 2.001])
    assert slope == pytest.approx([2e8, 2e8])

    frequency = 190e6
    sine = 1.3 + 0.29 * np.sin(2 * np.pi * frequency * time)
    instants = np.array([3.5e-9, 6e-9, 7.3e-9])
    level, slope = pin_slope(time, sine, instants)
    assert level == pytest.approx(1.3 + 0.29 * np.sin(2 * np.pi * frequency * instants), abs=1e-4)
    assert slope == pytest.approx(0.29 * 2 * np.pi * frequency * np.cos(2 * np.pi * frequency * instants),
                                  rel=0.01, abs=3e6)


def test_pin_slope_ignores_the_kick_after_the_edge():
    time = np.arange(0, 2e-9, 10e-12)
    values = 1.3 + 1e8 * time - 0.025 * ((time > 1.05e-9) & (time < 1.3e-9))
    level, slope = pin_slope(time, values, [1e-9])
    assert slope == pytest.approx([1e8])
    assert level == pytest.approx([1.4])


def test_pin_slope_needs_points_before_the_instant():
    with pytest.raises(ValueError, match="fewer than four"):
        pin_slope([0, 1e-9, 2e-9], [0, 1, 2], [1e-9])


def test_slope_coupling_may_follow_the_level():
    level, slope = sine_edges(14)
    x = level - 1.3
    deviation = np.outer(slope * (8e-12 + 1e-11 * x - 4e-11 * x ** 2), np.ones(TAPS))
    assert fit_coupling(deviation, level, slope, linear=True)[3] > 1e-5
    fitted_slope, _, _, residual = fit_coupling(deviation, level, slope)
    assert fitted_slope[:, 0] == pytest.approx([8e-12, 1e-11, -4e-11], rel=1e-6)
    assert residual < 1e-12


def test_spice_numbers():
    assert spice_number("2") == 2
    assert spice_number("50") == 50
    assert spice_number("1k") == 1e3
    assert spice_number("2.5n") == pytest.approx(2.5e-9)
    assert spice_number("10fF") == pytest.approx(1e-14)
    assert spice_number("1Meg") == 1e6
    with pytest.raises(ValueError):
        spice_number("{rs}")


def test_source_resistance_read_from_the_fixture():
    text = "Vrefp_source vrefp_source 0 1.6\nRrefp_source vrefp_source vrefp 2\n" \
           "Vrefn_source vrefn_source 0 1.0\nRrefn_source vrefn_source vrefn 2\n"
    assert source_resistance(text) == 2
    with pytest.raises(ValueError, match="Rrefn_source"):
        source_resistance(text.replace("Rrefn_source", "*"))
    with pytest.raises(ValueError, match="differ"):
        source_resistance(text.replace("vrefn 2", "vrefn 3"))
