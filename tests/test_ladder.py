import numpy as np
import pytest

from calgray.ladder import CLOCK, measure, reference_pins, tap_nodes, worst

VDD = 1.8
PERIOD = 2.5e-9
CLOCK_DELAY = 1.3e-9
EDGE = 60e-12
HELD, SETTLE, EDGES = 4, 1, 6
STEP = 10e-12


def clock(time):
    # high at first, falling at CLOCK_DELAY + n PERIOD
    phase = np.mod(time - CLOCK_DELAY + PERIOD / 2, PERIOD)
    level = np.clip((phase - PERIOD / 2) / EDGE, 0, 1) - np.clip((phase - PERIOD + EDGE) / EDGE, 0, 1)
    level = 1 - np.clip(level, 0, 1)
    level[time < CLOCK_DELAY - EDGE] = 1
    return VDD * level


def bench(folder, plants, stop_edge=None):
    """Write a run folder whose taps sit at their ideal values plus the planted deviations.

    plants holds (tap, start, stop, lsb): tap k is off by lsb from start to stop.
    """
    count = HELD + SETTLE + EDGES
    stop = CLOCK_DELAY + count * PERIOD if stop_edge is None else CLOCK_DELAY + stop_edge * PERIOD
    time = np.arange(0, stop + STEP / 2, STEP)

    # references droop and ring, so the ideal taps must follow the pins
    vrefp = 1.6 - 0.004 * np.sin(2 * np.pi * time / 7e-9)
    vrefn = 1.0 + 0.003 * np.sin(2 * np.pi * time / 5e-9)
    lsb = (vrefp - vrefn) / 32
    columns = {"vin": np.full_like(time, 1.3), "vrefp": vrefp, "vrefn": vrefn, CLOCK: clock(time)}
    for tap, name in enumerate(tap_nodes(), start=1):
        offset = np.zeros_like(time)
        for planted, start, end, value in plants:
            if planted == tap:
                offset[(time >= start) & (time <= end)] += value
        columns[name] = vrefn + tap * lsb + offset * lsb

    names = list(columns)
    table = np.column_stack([time] + [columns[name] for name in names])
    header = " time " + " ".join(f"v({name})" for name in names)
    np.savetxt(folder / "ladder.txt", table, fmt="%.12e", header=header, comments="")
    t_sine = CLOCK_DELAY + (HELD - 0.5) * PERIOD
    (folder / "timing.txt").write_text(
        f"period {PERIOD}\nt_sine {t_sine}\nheld {HELD}\nsettle {SETTLE}\nedges {EDGES}\n")
    return folder


def around(edge, width=300e-12):
    """Window about sampling edge n, wide enough to hold the 50 % crossing."""
    centre = CLOCK_DELAY + edge * PERIOD + EDGE / 2
    return centre - width, centre + width


# KNOWN ANSWER

def test_tap_nodes():
    nodes = tap_nodes()
    assert len(nodes) == 31
    assert nodes[0] == "xdut.xarray.xrow1.tap1"
    assert nodes[3] == "xdut.xarray.tap4"
    assert nodes[4] == "xdut.xarray.xrow2.tap1"
    assert nodes[27] == "xdut.xarray.tap28"
    assert nodes[30] == "xdut.xarray.xrow8.tap3"


@pytest.mark.parametrize("first, second", [(0.30, -0.20), (0.20, -0.30)])
def test_peak_in_both_orders(tmp_path, first, second):
    plants = [(9, *around(7), first), (22, *around(10), second)]
    ladder = measure(bench(tmp_path, plants), VDD)
    if abs(first) > abs(second):
        expected = (first, 7, 9)
    else:
        expected = (second, 10, 22)
    assert ladder.disturbance.value == pytest.approx(expected[0], abs=1e-6)
    assert (ladder.disturbance.edge, ladder.disturbance.tap) == expected[1:]
    assert ladder.disturbance_time == pytest.approx(CLOCK_DELAY + expected[1] * PERIOD + EDGE / 2, abs=1e-13)


def test_held_and_sine_kept_apart(tmp_path):
    # edge 0 and the settling edge are left out; the held edges give the static figure
    plants = [(5, *around(0), 0.9), (6, *around(HELD), 0.8), (3, *around(2), -0.05), (12, *around(8), 0.1)]
    ladder = measure(bench(tmp_path, plants), VDD)
    assert ladder.static.value == pytest.approx(-0.05, abs=1e-6)
    assert (ladder.static.edge, ladder.static.tap) == (2, 3)
    assert ladder.disturbance.value == pytest.approx(0.1, abs=1e-6)
    assert ladder.dc.value == pytest.approx(0, abs=1e-9)


def test_kickback_known_answer(tmp_path):
    # tap 12 kicks 0.08 LSB after edge 1 and keeps 0.03 LSB at edge 2
    kick = CLOCK_DELAY + PERIOD + 200e-12
    plants = [(12, kick, kick + 300e-12, 0.05),
              (12, kick, CLOCK_DELAY + 2 * PERIOD + 200e-12, 0.03),
              (20, *around(8), 0.2)]
    ladder = measure(bench(tmp_path, plants), VDD)
    assert ladder.kickback.value == pytest.approx(0.03, abs=1e-6)
    assert (ladder.kickback.edge, ladder.kickback.tap) == (2, 12)
    assert ladder.excursion == pytest.approx(0.08, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.04, -0.06), (0.06, -0.04)])
def test_kickback_in_both_orders(tmp_path, first, second):
    plants = [(5, *around(1), first), (27, *around(3), second)]
    ladder = measure(bench(tmp_path, plants), VDD)
    if abs(first) > abs(second):
        expected = (first, 1, 5)
    else:
        expected = (second, 3, 27)
    assert ladder.kickback.value == pytest.approx(expected[0], abs=1e-6)
    assert (ladder.kickback.edge, ladder.kickback.tap) == expected[1:]


def test_kickback_against_operating_point(tmp_path):
    # tap 7 sits 0.5 LSB off its ideal value from the start, which is not kick-back
    start, stop = 0, CLOCK_DELAY + (HELD + SETTLE + EDGES) * PERIOD
    plants = [(7, start, stop, 0.5), (7, *around(2), -0.02)]
    ladder = measure(bench(tmp_path, plants), VDD)
    assert ladder.dc.value == pytest.approx(0.5, abs=1e-6)
    assert ladder.kickback.value == pytest.approx(-0.02, abs=1e-6)
    assert (ladder.kickback.edge, ladder.kickback.tap) == (2, 7)


def test_kickback_leaves_out_first_and_sine_edges(tmp_path):
    # edge 0 follows no held edge, and the sine has started by edge HELD
    plants = [(9, *around(0), 0.7), (10, *around(HELD), -0.6), (11, *around(3), 0.01)]
    ladder = measure(bench(tmp_path, plants), VDD)
    assert ladder.kickback.value == pytest.approx(0.01, abs=1e-6)
    assert (ladder.kickback.edge, ladder.kickback.tap) == (3, 11)


def test_worst_picks_magnitude():
    deviation = np.zeros((3, 31))
    deviation[1, 4] = 0.2
    deviation[2, 30] = -0.25
    assert worst(deviation, first_edge=5) == (-0.25, 7, 31)
    deviation[0, 0] = 0.26
    assert worst(deviation, first_edge=5) == (0.26, 5, 1)


# REFUSALS

def test_missing_file(tmp_path):
    bench(tmp_path, [])
    (tmp_path / "ladder.txt").unlink()
    with pytest.raises(FileNotFoundError):
        measure(tmp_path, VDD)


def test_empty_file(tmp_path):
    bench(tmp_path, [])
    (tmp_path / "ladder.txt").write_text("")
    with pytest.raises(ValueError, match="empty waveform file"):
        measure(tmp_path, VDD)


def test_garbled_file(tmp_path):
    bench(tmp_path, [])
    path = tmp_path / "ladder.txt"
    text = path.read_text()
    path.write_text(text[:text.rindex(" ", 0, len(text) - 200)] + "\n")
    with pytest.raises(ValueError, match="number of columns changed"):
        measure(tmp_path, VDD)


def test_truncated_run(tmp_path):
    bench(tmp_path, [], stop_edge=HELD + SETTLE + EDGES - 2)
    with pytest.raises(ValueError, match="falling edges of xdut.clk_buf, expected 11"):
        measure(tmp_path, VDD)


def test_missing_tap(tmp_path):
    bench(tmp_path, [])
    path = tmp_path / "ladder.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(ValueError, match="no column xdut.xarray.xrow8.tap3"):
        measure(tmp_path, VDD)


def test_too_few_held_edges(tmp_path):
    bench(tmp_path, [])
    path = tmp_path / "timing.txt"
    path.write_text(path.read_text().replace(f"held {HELD}", "held 1"))
    with pytest.raises(ValueError, match="no sampling edge follows a held edge"):
        measure(tmp_path, VDD)


def test_missing_timing(tmp_path):
    bench(tmp_path, [])
    (tmp_path / "timing.txt").write_text(f"period {PERIOD}\n")
    with pytest.raises(ValueError, match="no t_sine"):
        measure(tmp_path, VDD)


# REFERENCE PINS

def test_reference_pins(tmp_path):
    (tmp_path / "reference.txt").write_text(
        "vrefp 1.584\nvrefn 1.016\nvrefp_current 0.00805\nvrefn_current 0.008\n")
    pins = reference_pins(tmp_path)
    assert pins.vrefp == pytest.approx(1.584)
    assert pins.vrefn == pytest.approx(1.016)
    assert pins.current == pytest.approx(0.00805)
    assert pins.resistance == pytest.approx(0.568 / 0.008)


def test_reference_pins_without_current(tmp_path):
    (tmp_path / "reference.txt").write_text("vrefp 1.6\nvrefn 1.0\nvrefp_current 0\nvrefn_current 0\n")
    with pytest.raises(ValueError, match="no current through the ladder"):
        reference_pins(tmp_path)
