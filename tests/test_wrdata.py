from pathlib import Path

import numpy as np
import pytest

from calgray.measure import max_error, missing_codes, read_codes, reversals, ideal_code
from calgray.wrdata import Waveforms, read_timing, read_wrdata

CASES = Path(__file__).parent / "cases"
NAMES = ["vin", "clk", "q4", "q3", "q2", "q1", "q0"]
OUTPUTS = ["q4", "q3", "q2", "q1", "q0"]
VDD = 1.8
VREFN = 1.0
VREFP = 1.6
PERIOD = 2.5e-9


def ramp():
    return read_wrdata(CASES / "ramp_paired.txt", NAMES)


def instants(waves):
    sampling = waves.edges("clk", VDD / 2, rising=False)
    rising = waves.edges("clk", VDD / 2, rising=True)
    return sampling, rising[np.searchsorted(rising, sampling)]


# READING

def test_layouts_agree():
    paired = ramp()
    named = read_wrdata(CASES / "ramp_named.txt")
    assert np.array_equal(paired.time, named.time)
    for name in NAMES:
        assert np.array_equal(paired[name], named[f"v({name})"])


def test_named_selection():
    waves = read_wrdata(CASES / "ramp_named.txt", ["q0", "vin"])
    assert set(waves.columns) == {"q0", "vin"}
    with pytest.raises(ValueError, match="no column q5"):
        read_wrdata(CASES / "ramp_named.txt", ["q5"])


def test_edges():
    sampling, capture = instants(ramp())
    assert sampling.size == 34
    assert np.allclose(sampling, (np.arange(34) + 0.5) * PERIOD, rtol=0, atol=1e-15)
    assert np.allclose(capture - sampling, PERIOD / 2, rtol=0, atol=1e-15)


def test_sample_interpolates():
    waves = Waveforms([0.0, 1e-9, 2e-9], {"v(a)": [0.0, 1.0, 3.0]})
    assert np.allclose(waves.sample("a", [0.5e-9, 1.5e-9]), [0.5, 2.0])


# REFUSALS

def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(ValueError, match="empty waveform file"):
        read_wrdata(path, ["vin"])
    path.write_text(" time            v(vin)\n")
    with pytest.raises(ValueError, match="empty waveform file"):
        read_wrdata(path)


def test_truncated_waveform():
    sampling, capture = instants(ramp())
    short = read_wrdata(CASES / "ramp_truncated.txt", NAMES)
    with pytest.raises(ValueError, match="truncated waveform, q4 ends at 1.9975e-08 s before the instant 8.5e-08 s"):
        read_codes(short, OUTPUTS, capture, VDD)


def test_cut_last_line(tmp_path):
    path = tmp_path / "cut.txt"
    text = (CASES / "ramp_paired.txt").read_text()
    path.write_text(text[:text.rindex(" ", 0, len(text) - 40)] + "\n")
    with pytest.raises(ValueError, match="cut.txt: .*number of columns changed"):
        read_wrdata(path, NAMES)


def test_missing_column():
    with pytest.raises(ValueError, match="14 columns do not hold the 6 vectors"):
        read_wrdata(CASES / "ramp_paired.txt", NAMES[:-1])


def test_non_numeric_line(tmp_path):
    path = tmp_path / "text.txt"
    path.write_text(" 0.0 1.0\n 1e-9 ** \n")
    with pytest.raises(ValueError, match="text.txt: could not convert"):
        read_wrdata(path, ["vin"])


# CONVERSION OF THE RAMP

def test_ramp_codes():
    waves = ramp()
    sampling, capture = instants(waves)
    codes = read_codes(waves, OUTPUTS, capture, VDD)
    ideal = ideal_code(waves.sample("vin", sampling), VREFN, VREFP)
    assert np.array_equal(ideal, np.clip(np.arange(34) - 1, 0, 31))
    assert missing_codes(codes) == 0
    assert reversals(codes) == 0
    assert max_error(codes, ideal) == 0


def test_ramp_wrong_bit_order():
    waves = ramp()
    sampling, capture = instants(waves)
    codes = read_codes(waves, OUTPUTS[::-1], capture, VDD)
    ideal = ideal_code(waves.sample("vin", sampling), VREFN, VREFP)
    assert reversals(codes) > 0
    assert max_error(codes, ideal) > 0


def test_ramp_wrong_edge():
    waves = ramp()
    sampling, _ = instants(waves)
    codes = read_codes(waves, OUTPUTS, sampling, VDD)
    ideal = ideal_code(waves.sample("vin", sampling), VREFN, VREFP)
    assert np.array_equal(codes[1:], ideal[:-1])
    assert max_error(codes, ideal) == 1


def test_ramp_inverted_input():
    waves = ramp()
    sampling, capture = instants(waves)
    codes = read_codes(waves, OUTPUTS, capture, VDD)
    inverted = VREFP + VREFN - waves.sample("vin", sampling)
    assert max_error(codes, ideal_code(inverted, VREFN, VREFP)) == 31


# TIMING FILES

def test_timing_pairs(tmp_path):
    path = tmp_path / "timing.txt"
    path.write_text("period 2.5e-09\nsamples 136\n")
    assert read_timing(path, ["period", "samples"]) == {"period": 2.5e-9, "samples": 136.0}


def test_timing_missing_name(tmp_path):
    path = tmp_path / "timing.txt"
    path.write_text("period 2.5e-09\n")
    with pytest.raises(ValueError, match="no samples"):
        read_timing(path, ["period", "samples"])


def test_timing_garbled_line(tmp_path):
    path = tmp_path / "timing.txt"
    path.write_text("period = 2.5e-09\n")
    with pytest.raises(ValueError, match="cannot read"):
        read_timing(path, ["period"])
