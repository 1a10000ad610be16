#!/usr/bin/env python3
import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from calgray import measure  # noqa: E402
from calgray import wrdata  # noqa: E402
from calgray.wrdata import read_wrdata  # noqa: E402

OUTPUTS = ["q4", "q3", "q2", "q1", "q0"]
WORD_LINES = [f"wl{line}" for line in range(32)]
SETTLED_SAMPLES = 4     # right codes in a row that close the wake-up
LATE_LINES = (16, 22, 11)   # swept t lines, as in the late_decision deck
TRIP_COMPARATOR = 16        # bisected in the metastable deck


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set, so there is no run to read")
    return pathlib.Path(folder)


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise SystemExit("SIGNOFF_VDD is not set")
    return float(value)


def read_timing(folder, required=("period", "t_first", "samples")):
    try:
        return wrdata.read_timing(folder / "timing.txt", required)
    except (OSError, ValueError) as error:
        raise SystemExit(str(error)) from None


def sampled_codes(folder):
    """Codes, sampling instants and pin references of a free-running conversion."""
    timing = read_timing(folder)
    waves = read_wrdata(folder / "codes.txt", ["vin", "vrefp", "vrefn"] + OUTPUTS + ["clk"])
    instants = timing["t_first"] + timing["period"] * np.arange(int(timing["samples"]))

    # q takes sample n at the rising edge half a period later and holds it
    # until the next one, so it is read a whole period after the sample.
    codes = measure.read_codes(waves, OUTPUTS, instants + timing["period"], supply())
    vrefp = waves.sample("vrefp", instants)
    vrefn = waves.sample("vrefn", instants)
    return waves, timing, instants, codes, vrefp, vrefn


def write_codes(folder, instants, vin, codes, ideal):
    table = np.column_stack([instants * 1e9, vin, codes, ideal])
    np.savetxt(folder / "codes.csv", table, fmt=["%.4f", "%.6f", "%d", "%d"],
               delimiter=",", header="time_ns,vin_v,code,ideal", comments="")


def ramp():
    folder = run_folder()
    waves, timing, instants, codes, vrefp, vrefn = sampled_codes(folder)
    vin = waves.sample("vin", instants)
    ideal = measure.ideal_code(vin, vrefn, vrefp)
    write_codes(folder, instants, vin, codes, ideal)
    print(f"missing_codes = {measure.missing_codes(codes)}")
    print(f"reversals = {measure.reversals(codes)}")
    print(f"max_error_lsb = {measure.max_error(codes, ideal)}")

    # q changes after clk rises, and the Gray register takes it on the next falling edge
    # A converter stuck at one code has no q delay, and its ramp rows still read
    try:
        earliest, latest = measure.output_delays(waves, "clk", OUTPUTS, supply(), timing["t_first"])
    except ValueError as error:
        print(f"no q delay: {error}")
    else:
        print(f"q_delay_min_ns = {earliest * 1e9:.4f}")
        print(f"q_delay_max_ns = {latest * 1e9:.4f}")


def sine():
    folder = run_folder()
    waves, timing, instants, codes, vrefp, vrefn = sampled_codes(folder)

    # The comparators sample on clk_buf, a little after the pin edge
    delays = -np.arange(-100e-12, 400e-12, 5e-12)
    fit = measure.fit_delay(waves, "vin", instants, codes, vrefn.mean(), vrefp.mean(), delays)
    vin = waves.sample("vin", instants - fit.delay)
    ideal = measure.ideal_code(vin, vrefn, vrefp)
    write_codes(folder, instants, vin, codes, ideal)
    print(f"max_error_lsb = {measure.max_error(codes, ideal)}")
    print(f"sample_delay_ps = {-fit.delay * 1e12:.1f}")
    print(f"sndr_db = {measure.sndr(codes, int(timing['cycles'])):.2f}")


def metastable():
    def trip_bracket(vin, decided, label):
        """Lowest input that decided high and highest that decided low, which must lie below it."""
        high = vin[decided]
        low = vin[~decided]
        if high.size == 0 or low.size == 0:
            raise SystemExit(f"the steps at {label} never bracketed the trip point of comparator 16")
        if high.min() <= low.max():
            raise SystemExit(f"the steps at {label} decide high at {high.min():.9f} V and low at {low.max():.9f} V, "
                             "so the decision is not monotonic in vin")
        return low.max(), high.min()

    folder = run_folder()
    vdd = supply()
    steps = np.atleast_2d(np.loadtxt(folder / "steps.txt", skiprows=1))
    if steps.shape[1] != 6 or len(steps) < 3:
        raise SystemExit(f"steps.txt holds {len(steps)} steps, too few to judge")
    number = steps[:, 0].astype(int)
    vin = 1.3 + steps[:, 1] + steps[:, 2] + steps[:, 3]
    decided = steps[:, 4] > 0.5
    phase = steps[:, 5].astype(int)
    if steps[0, 4] > 0.5 or steps[1, 4] < 0.5:
        raise SystemExit(f"the bracket {vin[0]:.6f} V to {vin[1]:.6f} V does not hold the trip point of "
                         "comparator 16: its ends do not decide opposite ways")
    if np.any(np.diff(phase) < 0) or not set(phase) <= {0, 1, 2, 3}:
        raise SystemExit(f"steps.txt holds phases {phase.tolist()}, not 0 to 3 in order")
    if not np.any(phase == 3):
        raise SystemExit("the steps at tight tolerances never found both decisions, so no fresh bracket was taken")

    # TRIP POINTS
    # The switch to tight tolerances moves the simulated trip point, so each
    # step is judged against the trip point of its own tolerances.
    default = phase == 0
    tight = ~default
    low, high = trip_bracket(vin[default], decided[default], "default tolerances")
    trip_default = 0.5 * (low + high)
    low, high = trip_bracket(vin[tight], decided[tight], "tight tolerances")
    trip = 0.5 * (low + high)
    nearest = np.where(default, trip_default, trip)

    names = (["vin", "vrefp", "vrefn"] + OUTPUTS + ["clk", "clk_buf", "clk_late", "t16", "latp", "latn"]
             + WORD_LINES)
    trip_lines = {f"wl{TRIP_COMPARATOR - 1}", f"wl{TRIP_COMPARATOR}"}
    other_lines = [name for name in WORD_LINES if name not in trip_lines]
    errors, decisions, counts, spans, splits, scored_tight = [], [], [], [], [], []
    errors_all, excursions = [], []
    for step, value, reference, phase_of_step in zip(number, vin, nearest, phase):
        waves = read_wrdata(folder / f"step_{step}.txt", names)
        sample = waves.edges("clk", vdd / 2, rising=False)[0]
        late = waves.edges("clk_late", vdd / 2, rising=False)
        late = late[late > sample][0]
        capture = waves.edges("clk_buf", vdd / 2, rising=True)
        capture = capture[capture > late][0]
        difference = waves["latp"] - waves["latn"]
        split = abs(np.interp(late, waves.time, difference))

        # decision: the latch split reaches half the supply
        after = waves.time > sample
        resolved = np.flatnonzero(after & (np.abs(difference) > vdd / 2))
        decided_at = waves.time[resolved[0]] if resolved.size else capture
        decisions.append(decided_at - sample)

        # word lines that rise between clk_late falling and the capture edge
        risen = []
        for line, name in enumerate(WORD_LINES):
            window = (waves.time >= late) & (waves.time <= capture)
            if np.max(waves[name][window]) > vdd / 2:
                risen.append(line)
        counts.append(len(risen))
        spans.append(max(risen) - min(risen) if risen else 0)

        # highest word line away from the trip point in the same window
        peak, line = measure.window_peak(waves, other_lines, late, capture)
        excursions.append((peak / vdd, line, step))

        code = measure.read_codes(waves, OUTPUTS, [waves.time[-1]], vdd)
        ideal = measure.ideal_code(value, waves.sample("vrefn", [sample]), waves.sample("vrefp", [sample]))
        errors_all.append(measure.max_error(code, ideal))
        if abs(value - reference) <= 1e-6:
            splits.append(split)
            if phase_of_step > 0:
                scored_tight.append(step)
            errors.append(errors_all[-1])

    if not splits:
        raise SystemExit("no step came within 1 uV of the trip point")
    if len(scored_tight) < 2:
        raise SystemExit(f"the fresh bracket ended {(high - low) * 1e6:.3f} uV wide, so its ends are not "
                         "within 1 uV of the trip point at tight tolerances")
    print(f"steps = {len(number)}")
    print(f"steps_tight = {int(np.sum(tight))}")
    print(f"steps_scored = {len(splits)}")
    print(f"trip_offset_mv = {(trip - 1.3) * 1e3:.4f}")
    print(f"trip_shift_mv = {abs(trip - 1.3) * 1e3:.4f}")
    print(f"tolerance_shift_uv = {(trip - trip_default) * 1e6:.3f}")
    print(f"bracket_v = {high - low:.3e}")
    print(f"max_error_lsb = {max(errors)}")
    print(f"max_error_all_lsb = {max(errors_all)}")
    # the most unresolved state that the bisection reached
    print(f"split_mv = {min(splits) * 1e3:.3f}")
    print(f"decision_ns = {max(decisions) * 1e9:.4f}")
    print(f"word_lines = {max(counts)}")
    print(f"word_lines_min = {min(counts)}")
    print(f"word_line_span = {max(spans)}")
    excursion, line, step = max(excursions, key=lambda entry: entry[0])
    print(f"largest excursion away from the trip point: {line} in step {step}")
    print(f"word_line_excursion = {excursion:.3f}")


def late_decision():
    folder = run_folder()
    vdd = supply()
    timing = read_timing(folder, ("period", "clk_delay", "steps"))
    period, clk_delay, steps = timing["period"], timing["clk_delay"], int(timing["steps"])
    names = ["clk", "clk_buf", "clk_late"] + [f"t{line}" for line in sorted(LATE_LINES)] + OUTPUTS

    errors, margins = [], []
    for line in LATE_LINES:
        swept = f"t{line}"

        # swept t at mid-supply, sampled at the first falling edge of clk
        mid = read_wrdata(folder / f"mid_{line}.txt", names)
        reads = [(mid, clk_delay + period + 25e-12, f"{swept} at mid-supply", None)]

        # cycle 0 keeps the swept t high, cycle k takes step k
        sweep = read_wrdata(folder / f"sweep_{line}.txt", names)
        falls = sweep.edges(swept, vdd / 2, rising=False)
        if falls.size != steps:
            raise SystemExit(f"{swept} fell {falls.size} times in its sweep, not once for each of its {steps} steps")
        samples = clk_delay + period * np.arange(1, steps + 1)
        from_late, from_capture = measure.edge_offsets(falls, sweep.edges("clk_late", vdd / 2, rising=False),
                                                       sweep.edges("clk_buf", vdd / 2, rising=True), samples)
        if from_late[0] > 0 or from_capture[-1] < 0:
            raise SystemExit(f"the sweep of {swept} runs from {from_late[0] * 1e12:.0f} ps after clk_late falls to "
                             f"{from_capture[-1] * 1e12:.0f} ps after the capture edge, so it does not cover the window")
        reads.append((sweep, clk_delay + period + 25e-12, f"{swept} held high", None))
        for step, sample in enumerate(samples, start=1):
            reads.append((sweep, sample + period + 25e-12, f"{swept} step {step}",
                          (from_late[step - 1], from_capture[step - 1])))

        line_errors, line_margins = [], []
        for waves, instant, label, offset in reads:
            code = int(measure.read_codes(waves, OUTPUTS, [instant], vdd)[0])
            levels = np.array([waves.sample(name, [instant])[0] for name in OUTPUTS])
            line_errors.append(abs(code - line))
            line_margins.append(np.min(np.abs(levels - vdd / 2)))
            timing_text = "" if offset is None else (f", {swept} falls {offset[0] * 1e12:+.0f} ps from clk_late "
                                                     f"and {offset[1] * 1e12:+.0f} ps from the capture edge")
            print(f"{label}: code {code}{timing_text}")
        print(f"first_offset_t{line}_ps = {from_late[0] * 1e12:.1f}")
        print(f"last_offset_t{line}_ps = {from_capture[-1] * 1e12:.1f}")
        print(f"q_margin_t{line}_v = {min(line_margins):.3f}")
        print(f"max_error_t{line}_lsb = {max(line_errors)}")
        errors += line_errors
        margins += line_margins

    print(f"period_ns = {period * 1e9:.3f}")
    print(f"cases = {len(errors)}")
    print(f"q_margin_v = {min(margins):.3f}")
    print(f"max_error_lsb = {max(errors)}")


def powerdown():
    folder = run_folder()
    vdd = supply()
    timing = read_timing(folder, ("period", "pd_fall"))
    period = timing["period"]
    waves = read_wrdata(folder / "codes.txt", ["vin", "vrefp", "vrefn"] + OUTPUTS + ["clk", "pd"])

    # q4..q0 late in power-down, held high by the output register
    held = np.linspace(timing["pd_fall"] - 2 * period, timing["pd_fall"] - 0.1 * period, 20)
    print(f"pd_q_min_v = {min(np.min(waves.sample(name, held)) for name in OUTPUTS):.3f}")

    # samples 1, 2, ... from the first falling edge of clk after pd has fallen
    released = waves.edges("pd", vdd / 2, rising=False)
    if released.size != 1:
        raise SystemExit(f"pd fell {released.size} times, not once")
    released = released[0]
    edges = waves.edges("clk", vdd / 2, rising=False)
    instants = edges[edges > released] + 25e-12
    instants = instants[instants + period <= waves.time[-1]]
    if instants.size < SETTLED_SAMPLES:
        raise SystemExit(f"only {instants.size} conversions after pd falls")
    codes = measure.read_codes(waves, OUTPUTS, instants + period, vdd)
    ideal = measure.ideal_code(waves.sample("vin", instants), waves.sample("vrefn", instants),
                               waves.sample("vrefp", instants))
    for number, (code, right) in enumerate(zip(codes, ideal), start=1):
        print(f"sample {number} after pd falls: code {code}, ideal {right}")
    try:
        wake = measure.wake_up(codes, ideal, SETTLED_SAMPLES)
    except ValueError as error:
        raise SystemExit(f"no wake-up within the run: {error}")
    print(f"wake_cycles = {wake}")


def timing_window():
    folder = run_folder()
    vdd = supply()
    names = ["vin", "vrefp", "vrefn"] + OUTPUTS + ["clk", "clk_buf", "clk_late", "t16", "t31", "select_n31", "wl31"]
    waves = read_wrdata(folder / "timing.txt", names)

    def after(name, start, level, rising):
        edges = waves.edges(name, level, rising=rising)
        edges = edges[edges > start]
        if edges.size == 0:
            raise SystemExit(f"{name} never crosses {level:.3f} V {'up' if rising else 'down'} after {start * 1e9:.3f} ns")
        return edges[0]

    samples = waves.edges("clk", vdd / 2, rising=False)
    if samples.size < 4:
        raise SystemExit(f"clk fell {samples.size} times, not the four that three conversions need")
    samples = samples[:3]
    codes = measure.read_codes(waves, OUTPUTS, samples + 0.98 * (samples[1] - samples[0]) + 25e-12, vdd)
    ideal = measure.ideal_code(waves.sample("vin", samples), waves.sample("vrefn", samples),
                               waves.sample("vrefp", samples))
    if list(ideal) != [0, 15, 30]:
        raise SystemExit(f"the input levels give ideal codes {list(ideal)}, not 0, 15 and 30")
    print(f"codes: {list(codes)}, ideal {list(ideal)}")

    # EDGES OF EACH CONVERSION
    times = {}
    for label, sample in zip(["fast", "middle", "top"], samples):
        late = after("clk_late", sample, vdd / 2, False)
        times[label] = {"clk_buf": after("clk_buf", sample, vdd / 2, False) - sample,
                        "late": late - sample,
                        "capture": after("clk_buf", late, vdd / 2, True) - sample}
    times["fast"]["t31"] = after("t31", samples[0], vdd / 2, False) - samples[0]
    times["fast"]["select"] = after("select_n31", samples[0], vdd / 2, True) - samples[0]
    times["middle"]["t16"] = after("t16", samples[1], vdd / 2, False) - samples[1]
    times["top"]["t31"] = after("t31", samples[2], vdd / 2, False) - samples[2]
    times["top"]["select"] = after("select_n31", samples[2], vdd / 2, True) - samples[2]
    top_peak, _ = measure.window_peak(waves, ["wl31"], samples[2] + times["top"]["late"],
                                      samples[2] + times["top"]["capture"])

    fast, middle, top = times["fast"], times["middle"], times["top"]
    print(f"clk_buf_ns = {fast['clk_buf'] * 1e9:.4f}")
    print(f"t_fast_ns = {fast['t31'] * 1e9:.4f}")
    print(f"select_fast_ns = {fast['select'] * 1e9:.4f}")
    print(f"t16_4mv_ns = {middle['t16'] * 1e9:.4f}")
    print(f"t31_4mv_ns = {top['t31'] * 1e9:.4f}")
    print(f"select_4mv_ns = {top['select'] * 1e9:.4f}")
    print(f"late_ns = {top['late'] * 1e9:.4f}")
    print(f"capture_ns = {top['capture'] * 1e9:.4f}")
    print(f"window_ns = {(top['capture'] - top['late']) * 1e9:.4f}")
    print(f"early_margin_ps = {(top['late'] - top['select']) * 1e12:.1f}")
    # line 31 of the comparator at 4 mV, after clk_late falls
    print(f"word_line_4mv = {top_peak / vdd:.3f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["ramp", "sine", "metastable", "late_decision", "powerdown", "timing_window"])
    globals()[parser.parse_args().bench]()
