import numpy as np
import pytest

from calgray.blocks.ramp import LSB, STEP, Ramp, read_ramp, transitions

VREFN = 1.018
PIN_LSB = (1.582 - VREFN) / 32


def ramp(codes=None, offsets=None, samples=260, first=1.0):
    level = first + STEP * np.arange(samples)
    if codes is None:
        trips = VREFN + PIN_LSB * np.arange(1, 32) + (0 if offsets is None else offsets)
        codes = np.searchsorted(trips, level, side="right")
    return Ramp(instants=2.5e-9 * np.arange(samples), level=level, source=level, codes=np.asarray(codes),
                vrefn=np.full(samples, VREFN), vrefp=np.full(samples, 1.582), step=STEP, period=2.5e-9)


def test_transitions_lie_within_half_a_step():
    offsets = np.linspace(-0.3, 0.3, 31) * PIN_LSB
    placed = transitions(ramp(offsets=offsets))
    trips = VREFN + PIN_LSB * np.arange(1, 32) + offsets
    assert placed.shape == (31,)
    assert np.max(np.abs(placed - trips)) <= STEP / 2 + 1e-12


def test_transition_sits_between_its_samples():
    codes = np.array([0, 0, 0, 1, 1, 1])
    placed = transitions(ramp(codes=codes, samples=6), 1, 1)
    assert placed[0] == pytest.approx(1.0 + 2.5 * STEP)


def test_reversal_leaves_its_transition_unplaced():
    codes = np.array([0, 0, 0, 1, 0, 1, 1, 2, 2, 2])
    case = ramp(codes=codes, samples=10)
    placed = transitions(case, 1, 2)
    assert np.isnan(placed[0])
    assert placed[1] == pytest.approx(1.0 + 6.5 * STEP)
    assert case.reversals == 1


def test_missing_code_is_an_error():
    codes = np.array([0, 0, 0, 1, 1, 3, 3, 3])
    with pytest.raises(ValueError, match="codes 2 never appear"):
        transitions(ramp(codes=codes, samples=8), 1, 3)


def test_ramp_must_start_below_transition_1():
    codes = np.array([0, 1, 1, 2, 2, 2])
    with pytest.raises(ValueError, match="starts above transition 1"):
        transitions(ramp(codes=codes, samples=6), 1, 2)


def test_ramp_must_end_above_the_last_transition():
    codes = np.array([0, 0, 1, 1, 2, 1])
    with pytest.raises(ValueError, match="ends below transition 2"):
        transitions(ramp(codes=codes, samples=6), 1, 2)


def test_step_is_an_eighth_of_an_lsb():
    assert STEP == pytest.approx(0.6 / 32 / 8)
    assert LSB == pytest.approx(0.01875)


def test_truncated_waveform_is_an_error(tmp_path):
    # 3 clock periods written, 6 samples asked for
    time = np.arange(0, 9e-9, 10e-12)
    clk = np.where((time % 2.5e-9) < 1.25e-9, 1.8, 0.0)
    columns = {"vin": 1.0 + 0 * time, "vin_source": 1.0 + 0 * time, "vrefp": 1.58 + 0 * time,
               "vrefn": 1.02 + 0 * time, "q4": 0 * time, "q3": 0 * time, "q2": 0 * time, "q1": 0 * time,
               "q0": 0 * time, "clk": clk}
    path = tmp_path / "ramp.txt"
    table = np.column_stack([time] + list(columns.values()))
    np.savetxt(path, table, header=" ".join(["time"] + list(columns)), comments="")
    with pytest.raises(Exception, match="truncated"):
        read_ramp(path, 1.8, 6, 1.25e-9, 1.0)
