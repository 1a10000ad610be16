import numpy as np
import pytest

from calgray import measure
from calgray import model

LSB = 0.6 / 32
TAPS = 1.0 + LSB * np.arange(1, 32)
TRANSFER_INPUT = np.linspace(-0.3, 0.3, 241)


def parameters(**changes):
    """Every term present, with figures of the converter's size."""
    values = dict(
        ladder=model.Ladder(1.0, 1.6, TAPS + 0.2e-3 * np.sin(np.arange(31)), 2.25, 2.0,
                            np.stack([np.full(31, 8e-12), np.full(31, 1e-11), np.zeros(31)]),
                            np.full(31, 3e-3), np.zeros(31)),
        input=model.Input(50.0, np.array([0.9, 1.7]), np.array([1.0e-12, 1.4e-12])),
        preamp=model.Preamp(7.0, (800e6, 3e9), TRANSFER_INPUT, 0.6 * np.tanh(7 * TRANSFER_INPUT / 0.6)),
        latch=model.Latch(37e-12, 1e-3, 261e-12, 0.9e-9),
        comparator=model.Comparator((3e-3, 2e-3), 2e-3, 0.3e-3, 1e-15, 0.5e-15, 0.2e-15, 300e-12,
                                     0.5e-15, 0.4e-15, 0.6e-15))
    values.update(changes)
    return model.Parameters(**values)


def signal_power(amplitude):
    return amplitude ** 2 / 2


# IDEAL CONVERTER

def test_ideal_model_is_an_ideal_quantiser():
    ideal = parameters().only()
    codes = model.sine_codes(ideal)
    times = np.arange(model.SAMPLES) * ideal.period
    expected = measure.ideal_code(model.sine_source(ideal)(times), 1.0, 1.6)
    assert np.array_equal(codes, expected)


def test_ideal_sndr_is_the_quantisation_of_its_sine():
    # 6.02 N + 1.76 dB for a full-scale sine, less the sine's back-off from full scale
    sndr = model.sndr(parameters().only(), draws=1)[0]
    expected = 6.02 * 5 + 1.76 + 20 * np.log10(model.AMPLITUDE_LSB / 16)
    assert sndr == pytest.approx(expected, abs=0.35)


# OFFSETS

def test_offsets_add_their_variance_to_the_quantisation_noise():
    # a trip moved by d LSB adds d^2 to the mean-square error of each LSB of input
    sigma = 0.25 * LSB
    chosen = parameters(comparator=model.Comparator((0.0, 0.0), sigma, 0.0, 0, 0, 0, 1e-10, 0, 0, 0)).only("offset")
    quantisation = model.budget(chosen)[0]
    sndr = np.mean(model.sndr(chosen, draws=16))
    expected = 10 * np.log10(signal_power(model.AMPLITUDE_LSB) / (quantisation + (sigma / LSB) ** 2))
    assert sndr == pytest.approx(expected, abs=0.3)


def test_nominal_offset_moves_every_transition():
    chosen = parameters().only("offset")
    shift = model.transitions(chosen) - TAPS
    assert shift[0] == pytest.approx(3e-3, abs=1e-6)
    assert shift[-1] == pytest.approx(2e-3, abs=1e-6)


# DELAY

def test_two_poles_delay_a_ramp_by_their_time_constants():
    linear = model.Preamp(1.0, (1e9, 2e9), np.array([-10.0, 10.0]), np.array([-10.0, 10.0]))
    chosen = parameters(preamp=linear).only("preamp")
    step = 5e-12
    time = np.arange(4000) * step
    slope = 1e8
    output = model.preamp(chosen, slope * time, step)
    delay = 1 / (2 * np.pi * 1e9) + 1 / (2 * np.pi * 2e9)
    assert output[-1] == pytest.approx(slope * (time[-1] - delay), rel=1e-3)


def test_a_linear_preamp_delays_the_sine_without_noise():
    linear = model.Preamp(1.0, (2e9, 2e9), np.array([-1.0, 1.0]), np.array([-1.0, 1.0]))
    chosen = parameters(preamp=linear)
    ideal = measure.sine_powers(model.sine_codes(chosen.only()), model.CYCLES)
    delayed = measure.sine_powers(model.sine_codes(chosen.only("preamp")), model.CYCLES)
    assert delayed[1] == pytest.approx(ideal[1], rel=0.1)


def test_input_capacitance_filters_the_sine():
    capacitance = 2e-12
    chosen = parameters(input=model.Input(50.0, np.array([0.0, 2.0]), np.full(2, capacitance))).only("input")
    frequency = model.CYCLES / (model.SAMPLES * chosen.period)
    step = chosen.period / 64
    time = np.arange(64 * 200) * step
    pin = model.pin_voltage(chosen, model.sine_source(chosen)(time), step)
    settled = pin[time > 50e-9] - 1.3
    expected = model.AMPLITUDE_LSB * LSB / np.hypot(1, 2 * np.pi * frequency * 50.0 * capacitance)
    assert np.max(np.abs(settled)) == pytest.approx(expected, rel=2e-3)


# KICK-BACK

def test_equal_kickback_follows_the_ladder_parabola():
    # every slice drawing the same charge moves tap k by R k (32 - k) / 2 times the current
    charge, window = 1e-15, 1e-10
    ladder = model.Ladder(1.0, 1.6, TAPS, 2.25, 1e-9, np.zeros((3, 31)), np.zeros(31), np.zeros(31))
    comparator = model.Comparator((0.0, 0.0), 0.0, 0.0, charge, charge, charge, window, 0, 0, 0)
    chosen = parameters(ladder=ladder, comparator=comparator).only("kickback")
    shift = model.kickback(chosen, np.zeros(31))
    k = np.arange(1, 32)
    assert shift == pytest.approx(-2.25 * k * (32 - k) / 2 * charge / window, rel=1e-6)


def test_input_kickback_pulls_the_pin_through_the_source():
    charge, window = 1e-15, 1e-10
    comparator = model.Comparator((0.0, 0.0), 0.0, 0.0, 0, 0, 0, window, 2 * charge, charge, 0.0)
    chosen = parameters(comparator=comparator).only("kickback")
    steering = np.where(np.arange(31) < 10, 1.0, -1.0)
    assert model.input_kickback(chosen, steering) == pytest.approx(-50.0 * 10 * 2 * charge / window)


# METASTABILITY AND DECODING

def test_undecided_comparator_reads_as_one_and_costs_one_lsb():
    chosen = parameters().only("metastability")
    window = model.metastable_window(chosen)
    assert window > 0
    overdrive = np.where(np.arange(1, 32) <= 16, 1.0, -1.0)
    overdrive[16] = -0.5 * window
    assert model.decode(model.thermometer(chosen, overdrive)) == 17
    overdrive[16] = -2 * window
    assert model.decode(model.thermometer(chosen, overdrive)) == 16


def test_decoder_gives_one_code_for_a_clean_thermometer():
    for code in range(32):
        thermometer = np.arange(1, 32) <= code
        assert model.decode(thermometer) == code


def test_decoder_drops_a_lone_bubble():
    # t = 1 1 0 1 0 ...: line 4 needs t3 as well, so only line 2 rises
    thermometer = np.zeros(31, dtype=bool)
    thermometer[[0, 1, 3]] = True
    assert model.decode(thermometer) == 2


def test_decoder_ors_two_lines():
    # t = 1 1 1 0 1 1 0 ...: lines 3 and 6 rise, Gray 00010 | 00101 = 00111 reads 5
    thermometer = np.zeros(31, dtype=bool)
    thermometer[[0, 1, 2, 4, 5]] = True
    assert model.decode(thermometer) == 5


def test_parameters_survive_a_round_trip(tmp_path):
    chosen = parameters().without("noise")
    chosen.save(tmp_path / "parameters.json")
    loaded = model.Parameters.load(tmp_path / "parameters.json")
    assert loaded.terms == chosen.terms
    assert np.array_equal(model.sine_codes(loaded, seed=3), model.sine_codes(chosen, seed=3))


def test_unknown_term_is_refused():
    with pytest.raises(ValueError, match="unknown error terms"):
        parameters().only("jitter")
