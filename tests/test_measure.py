import numpy as np
import pytest

from calgray.measure import (dnl, edge_offsets, fit_delay, gray_to_binary, ideal_code, logic, max_error,
                             output_delays, missing_codes, reversals, sndr, wake_up, window_peak)
from calgray.wrdata import Waveforms

VREFN = 1.0
VREFP = 1.6
LSB = 0.01875
PERIOD = 2.5e-9


def gray_bits(codes, order):
    gray = np.asarray(codes) ^ (np.asarray(codes) >> 1)
    shifts = np.arange(4, -1, -1) if order == "msb_first" else np.arange(5)
    return (gray[:, None] >> shifts) & 1


# DECODING

@pytest.mark.parametrize("order", ["msb_first", "lsb_first"])
def test_gray_table(order):
    codes = np.arange(32)
    assert np.array_equal(gray_to_binary(gray_bits(codes, order), order), codes)


def test_gray_bit_order():
    assert gray_to_binary([1, 0, 0, 0, 0], "msb_first") == 31
    assert gray_to_binary([1, 0, 0, 0, 0], "lsb_first") == 1
    assert gray_to_binary([0, 0, 0, 1, 1], "msb_first") == 2


def test_gray_wrong_order_fails_ramp():
    codes = gray_to_binary(gray_bits(np.arange(32), "msb_first"), "lsb_first")
    assert reversals(codes) > 0
    assert max_error(codes, np.arange(32)) > 0


def test_gray_refusals():
    with pytest.raises(ValueError, match="bit order"):
        gray_to_binary([0, 0, 0, 0, 0], "q4")
    with pytest.raises(ValueError, match="expected 5 Gray bits"):
        gray_to_binary([0, 0, 0, 0], "msb_first")


def test_logic_threshold():
    assert np.array_equal(logic([0.0, 0.89, 0.91, 1.8], 1.8), [0, 0, 1, 1])


def test_ideal_code():
    vin = VREFN + np.array([-0.5, 0.5, 5.5, 17.5, 31.5, 33.0]) * LSB
    assert np.array_equal(ideal_code(vin, VREFN, VREFP), [0, 0, 5, 17, 31, 31])


def test_ideal_code_refs_at_pins():
    assert ideal_code(1.1, 1.05, 1.65) == 2
    with pytest.raises(ValueError, match="vrefp must be above vrefn"):
        ideal_code(1.3, VREFP, VREFN)


def test_ideal_code_falling_ramp_reverses():
    vin = VREFN + (np.arange(32)[::-1] + 0.5) * LSB
    assert reversals(ideal_code(vin, VREFN, VREFP)) == 31


# STATIC FIGURES

def test_missing_codes():
    assert missing_codes(np.arange(32)) == 0
    assert missing_codes([0, 1, 1, 3] + list(range(5, 32))) == 2
    with pytest.raises(ValueError, match="outside the integers 0..31"):
        missing_codes([0, 32])
    with pytest.raises(ValueError, match="no codes"):
        missing_codes([])


def test_reversals():
    assert reversals([0, 1, 2, 1, 3, 3, 2]) == 2
    with pytest.raises(ValueError, match="at least two codes"):
        reversals([4])


@pytest.mark.parametrize("codes, ideal", [
    ([5, 10], [4, 12]),
    ([10, 5], [12, 4]),
    ([4, 12], [5, 10]),
    ([12, 4], [10, 5]),
])
def test_max_error_both_orders(codes, ideal):
    assert max_error(codes, ideal) == 2


def test_max_error_length():
    with pytest.raises(ValueError, match="3 codes against 2 ideal codes"):
        max_error([1, 2, 3], [1, 2])


# WAKE-UP

def test_wake_up():
    ideal = [16] * 10
    assert wake_up([0, 16, 31, 31, 17, 15, 16, 16, 16, 16], ideal, 4) == 5
    assert wake_up([16] * 10, ideal, 4) == 1
    assert wake_up([18, 14, 16, 16], [16] * 4, 2) == 3


def test_wake_up_both_orders():
    assert wake_up([31, 0, 16, 16, 16], [16] * 5, 3) == 3
    assert wake_up([0, 31, 16, 16, 16], [16] * 5, 3) == 3


def test_wake_up_refusals():
    with pytest.raises(ValueError, match="fewer than the 4"):
        wake_up([16, 16, 16, 16, 31], [16] * 5, 4)
    with pytest.raises(ValueError, match="fewer than the 4"):
        wake_up([31, 16, 16, 16], [16] * 4, 4)
    with pytest.raises(ValueError, match="3 codes against 2 ideal codes"):
        wake_up([16, 16, 16], [16, 16], 1)
    with pytest.raises(ValueError, match="no codes"):
        wake_up([], [], 1)

# DNL

def trips_from_widths(widths):
    return VREFN + LSB + np.concatenate([[0.0], np.cumsum(widths)]) * LSB


def test_dnl_ideal():
    result = dnl(VREFN + np.arange(1, 32) * LSB, VREFN, VREFP)
    assert result.dnl.shape == (30,)
    assert np.allclose(result.dnl, 0, atol=1e-12)
    assert abs(result.dnl_max) < 1e-12 and abs(result.dnl_min) < 1e-12
    assert result.missing_codes == 0


@pytest.mark.parametrize("wide, narrow", [(3, 20), (20, 3)])
def test_dnl_worst_both_orders(wide, narrow):
    widths = np.ones(30)
    widths[wide] = 1.2
    widths[narrow] = 0.4
    result = dnl(trips_from_widths(widths), VREFN, VREFP)
    assert result.dnl_max == pytest.approx(0.2, abs=1e-9)
    assert result.dnl_min == pytest.approx(-0.6, abs=1e-9)
    assert result.dnl[wide] == pytest.approx(0.2, abs=1e-9)
    assert result.missing_codes == 0


def test_dnl_missing_codes():
    widths = np.ones(30)
    widths[4] = 0.0
    widths[9] = -0.5
    widths[10] = 2.5
    result = dnl(trips_from_widths(widths), VREFN, VREFP)
    assert result.missing_codes == 2
    assert result.dnl_min == pytest.approx(-1.5, abs=1e-9)
    assert result.dnl_max == pytest.approx(1.5, abs=1e-9)


def test_dnl_refusals():
    trips = VREFN + np.arange(1, 32) * LSB
    with pytest.raises(ValueError, match="expected 31 trip points"):
        dnl(trips[:-1], VREFN, VREFP)
    trips[7] = np.nan
    with pytest.raises(ValueError, match="NaN or infinite at index 7"):
        dnl(trips, VREFN, VREFP)


# SNDR

def test_sndr_ideal_quantiser():
    # Full-scale 127-cycle sine in 1024 samples. A least-squares sine fit of
    # the same codes gives 31.6438 dB, short of 6.02 N + 1.76 = 31.86 dB.
    n = np.arange(1024)
    vin = 1.3 + 0.3 * np.sin(2 * np.pi * 127 * n / 1024 + 0.3)
    codes = ideal_code(vin, VREFN, VREFP)
    assert sndr(codes) == pytest.approx(31.6438, abs=0.005)
    assert sndr(codes, signal_bin=127) == pytest.approx(31.6438, abs=0.005)


def test_sndr_two_tones():
    n = np.arange(256)
    stream = 10 * np.sin(2 * np.pi * 37 * n / 256) + 0.1 * np.sin(2 * np.pi * 50 * n / 256)
    assert sndr(stream) == pytest.approx(40.0, abs=1e-6)
    assert sndr(stream, signal_bin=50) == pytest.approx(-40.0, abs=1e-6)


def test_sndr_nyquist_bin():
    n = np.arange(256)
    stream = np.sin(2 * np.pi * 37 * n / 256) + 0.01 * (-1.0) ** n
    assert sndr(stream) == pytest.approx(10 * np.log10(0.5 / 1e-4), abs=1e-6)


def test_sndr_refusals():
    with pytest.raises(ValueError, match="no signal"):
        sndr(np.full(64, 7))
    with pytest.raises(ValueError, match="signal bin 33 outside 1..32"):
        sndr(np.arange(64) % 32, signal_bin=33)
    with pytest.raises(ValueError, match="at least 8 codes"):
        sndr([1, 2, 3])


# DELAY FIT

def sine_bench(delay):
    cycles, count = 127, 256
    time = np.arange(0, (count + 2) * PERIOD, 10e-12)
    vin = 1.3 + 0.3 * np.sin(2 * np.pi * cycles / (count * PERIOD) * time + 0.3)
    waves = Waveforms(time, {"vin": vin})
    t_sample = (np.arange(count) + 1.5) * PERIOD
    codes = ideal_code(waves.sample("vin", t_sample - delay), VREFN, VREFP)
    return waves, t_sample, codes


@pytest.mark.parametrize("criterion", ["max", "mse"])
def test_fit_delay(criterion):
    delays = np.arange(-100, 101) * 5e-12
    waves, t_sample, codes = sine_bench(delays[160])
    fit = fit_delay(waves, "vin", t_sample, codes, VREFN, VREFP, delays, criterion)
    assert fit.delay == pytest.approx(0.3e-9, abs=5e-12)
    assert fit.max_error == 0


def test_fit_delay_needs_the_delay():
    waves, t_sample, codes = sine_bench(0.3e-9)
    assert fit_delay(waves, "vin", t_sample, codes, VREFN, VREFP, [0.0]).max_error >= 2
    assert fit_delay(waves, "vin", t_sample, codes, VREFN, VREFP, [-0.3e-9]).max_error >= 2


def test_fit_delay_outside_waveform():
    waves, t_sample, codes = sine_bench(0.0)
    with pytest.raises(ValueError, match="starts at 0 s after the instant"):
        fit_delay(waves, "vin", t_sample, codes, VREFN, VREFP, [5e-9])


# OUTPUT TIMING

def clocked_outputs(delays, period=PERIOD, vdd=1.8):
    """Clock rising at 1 ns + n*period, output k toggling delays[k] after edge k + 1."""
    time = np.arange(0, 12e-9, 1e-12)
    clock = np.where(((time - 1e-9) % period) < period / 2, vdd, 0.0) * (time >= 1e-9)
    outputs = {}
    for index, delay in enumerate(delays):
        edge = 1e-9 + (index + 1) * period
        outputs[f"q{index}"] = np.where(time >= edge + delay, vdd, 0.0)
    return Waveforms(time, {"clk": clock, **outputs})


@pytest.mark.parametrize("delays", [(0.3e-9, 0.6e-9), (0.6e-9, 0.3e-9)])
def test_output_delays_both_orders(delays):
    earliest, latest = output_delays(clocked_outputs(delays), "clk", ["q0", "q1"], 1.8)
    assert earliest == pytest.approx(0.3e-9, abs=2e-12)
    assert latest == pytest.approx(0.6e-9, abs=2e-12)


def test_output_delays_falling_change_counts():
    waves = clocked_outputs((0.4e-9,))
    waves = Waveforms(waves.time, {"clk": waves["clk"], "q0": 1.8 - waves["q0"]})
    assert output_delays(waves, "clk", ["q0"], 1.8) == pytest.approx((0.4e-9, 0.4e-9), abs=2e-12)


def test_output_delays_refusals():
    waves = clocked_outputs((0.4e-9,))
    with pytest.raises(ValueError):
        output_delays(Waveforms(waves.time, {"clk": waves["clk"], "q0": np.zeros_like(waves.time)}),
                      "clk", ["q0"], 1.8)
    with pytest.raises(ValueError):
        output_delays(waves, "clk", ["q7"], 1.8)
    with pytest.raises(ValueError):
        output_delays(waves, "clk", [], 1.8)


def test_output_delays_start():
    waves = clocked_outputs((0.3e-9, 0.6e-9))
    assert output_delays(waves, "clk", ["q0", "q1"], 1.8, start=5e-9) == pytest.approx((0.6e-9, 0.6e-9), abs=2e-12)
    with pytest.raises(ValueError):
        output_delays(waves, "clk", ["q0", "q1"], 1.8, start=11e-9)


# DECISION WINDOW

def test_edge_offsets():
    starts = np.array([1.0, 3.5]) * 1e-9
    late = np.array([1.4, 3.9, 6.4]) * 1e-9
    capture = np.array([2.25, 4.75, 7.25]) * 1e-9
    events = np.array([1.35, 4.95]) * 1e-9
    from_late, from_capture = edge_offsets(events, late, capture, starts)
    assert from_late == pytest.approx([-50e-12, 1.05e-9], abs=1e-15)
    assert from_capture == pytest.approx([-0.9e-9, 200e-12], abs=1e-15)


def test_edge_offsets_swapped_edges():
    starts, events = [1e-9], [2e-9]
    assert edge_offsets(events, [1.4e-9], [2.25e-9], starts)[0] == pytest.approx([0.6e-9], abs=1e-15)
    assert edge_offsets(events, [2.25e-9], [1.4e-9], starts)[0] == pytest.approx([-0.25e-9], abs=1e-15)


def test_edge_offsets_refusals():
    with pytest.raises(ValueError, match="no edge after"):
        edge_offsets([5e-9], [1.4e-9], [2.25e-9], [3.5e-9])
    with pytest.raises(ValueError, match="2 events against 1 starts"):
        edge_offsets([1e-9, 2e-9], [1.4e-9], [2.25e-9], [1e-9])
    with pytest.raises(ValueError, match="no events"):
        edge_offsets([], [1.4e-9], [2.25e-9], [])


def word_lines(peaks, vdd=1.8):
    """Word lines pulsing to their peaks at 2 ns, over a 3 ns run; wl9 sits at vdd after 2.8 ns."""
    time = np.arange(0, 3e-9, 1e-12)
    lines = {f"wl{index}": peak * np.exp(-(((time - 2e-9) / 50e-12) ** 2)) for index, peak in enumerate(peaks)}
    lines["wl9"] = np.where(time >= 2.8e-9, vdd, 0.0)
    return Waveforms(time, lines)


def test_window_peak():
    waves = word_lines([0.1, 0.79, 0.3])
    peak, name = window_peak(waves, ["wl0", "wl1", "wl2", "wl9"], 1.5e-9, 2.5e-9)
    assert name == "wl1"
    assert peak == pytest.approx(0.79, abs=1e-3)


@pytest.mark.parametrize("peaks, worst", [((0.2, 0.6), "wl1"), ((0.6, 0.2), "wl0")])
def test_window_peak_both_orders(peaks, worst):
    peak, name = window_peak(word_lines(peaks), ["wl0", "wl1"], 1.5e-9, 2.5e-9)
    assert (peak, name) == (pytest.approx(0.6, abs=1e-3), worst)


def test_window_peak_bounds():
    waves = word_lines([0.5])
    assert window_peak(waves, ["wl0"], 2.2e-9, 2.7e-9)[0] < 0.01
    assert window_peak(waves, ["wl0", "wl9"], 1.5e-9, 2.79e-9)[1] == "wl0"
    assert window_peak(waves, ["wl0", "wl9"], 1.5e-9, 2.81e-9) == (pytest.approx(1.8), "wl9")


def test_window_peak_refusals():
    waves = word_lines([0.5])
    with pytest.raises(ValueError, match="no column wl5"):
        window_peak(waves, ["wl0", "wl5"], 1.5e-9, 2.5e-9)
    with pytest.raises(ValueError, match="empty window"):
        window_peak(waves, ["wl0"], 2.5e-9, 1.5e-9)
    with pytest.raises(ValueError, match="truncated"):
        window_peak(waves, ["wl0"], 1.5e-9, 4e-9)
    with pytest.raises(ValueError, match="no signals"):
        window_peak(waves, [], 1.5e-9, 2.5e-9)
    garbled = Waveforms(waves.time, {"wl0": np.where(waves.time > 2e-9, np.nan, 0.0)})
    with pytest.raises(ValueError, match="not finite"):
        window_peak(garbled, ["wl0"], 1.5e-9, 2.5e-9)
