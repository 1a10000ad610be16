#!/usr/bin/env python3
import argparse
import collections
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from calgray import measure, staircase  # noqa: E402
from calgray.blocks.run import fixture  # noqa: E402
from calgray.wrdata import read_wrdata  # noqa: E402

COMPARATORS = 31
PERIOD = 2.5e-9
CLOCK_DELAY = 1e-9
WARMUP = 2
LEVELS = [ROOT / "spice" / "slice.spice", ROOT / "spice" / "comparator_row.spice",
          ROOT / "spice" / "comparator_array.spice",
          ROOT / "benches" / "linearity_array.spice"]

# The search steers on the time after clk_b rises at which |latp - latn|
# first reaches vdd/2, well into regeneration. Earlier the StrongARM still
# integrates after its outputs start to split, and the split's zero can sit
# 1 to 2 mV from the decision. The crossing moves by the time constant for
# each factor of e in overdrive. Both figures were fitted over 0.03 to 6 mV
# of overdrive, in the mismatch-free run of each corner on the drawn row
# (commit 200c69b). Another corner starts from the figures of tt_27C_1v80,
# and every run learns its own time constant once its points allow.
REGENERATION = {                 # s, time constant and crossing at 1 mV of overdrive
    "tt_27C_1v80": (37e-12, 261e-12),
    "ss_m20C_1v71": (71e-12, 336e-12),
    "ff_85C_1v89": (26e-12, 227e-12),
}

# The decision is the sign of latp - latn 0.6 ns after clk_buf falls, before
# the staircase moves on. A plain bisection halves four LSB either side of
# the ideal tap down to 0.005 LSB.
DECISION_DELAY = 0.6e-9
BISECTION_STEPS = 13
LSB = 0.6 / 32
TOLERANCE = 0.01 * LSB
STAIRS = 8

# At tt_27C_1v80 a comparator's trip moved by up to 0.6 mV when the cycle
# before it came from 40 to 240 mV below, against 0.05 mV rms for the usual
# step of about one LSB. A comparator whose cycle would follow a larger step, or a level
# not below its own, gets a lead-in cycle one LSB under its level first.
LEAD_IN = (0.4 * LSB, 1.6 * LSB)
SETTLED_BEFORE = 200e-12


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{name} is not set; run this bench through signoff")
    return value


def drawn_row():
    """True where signoff's netlist carries the extracted comparator_row, whose nets are flat."""
    netlist = pathlib.Path(environment("SIGNOFF_NETLIST")).read_text().lower()
    return re.search(r"^\.subckt\s+comparator_row\b", netlist, re.MULTILINE) is not None


def latch_nodes(comparator, flat):
    row, slice_ = (comparator - 1) // 4 + 1, (comparator - 1) % 4 + 1
    prefix = f"xdut.xarray.xrow{row}.xslice{slice_}"
    join = "_" if flat else "."
    return {"latp": f"{prefix}{join}latp", "latn": f"{prefix}{join}latn",
            "clk_b": f"{prefix}{join}xlatch{join}clk_b"}


def staircase_pwl(levels):
    """Source points: level i is held from the reset phase before sampling edge WARMUP + i."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        change = CLOCK_DELAY + (WARMUP + index - 1) * PERIOD + PERIOD / 2 + 100e-12
        points += [(change, levels[index - 1]), (change + 100e-12, levels[index])]
    return points


def cycles(comparators, levels):
    """Comparator and input of every cycle after the warm-up, None for a lead-in."""
    schedule = []
    for comparator, level in zip(comparators, levels):
        previous = schedule[-1][1] if schedule else None
        if previous is None or not LEAD_IN[0] <= level - previous <= LEAD_IN[1]:
            schedule.append((None, level - LSB))
        schedule.append((comparator, level))
    return schedule


def write_deck(path, comparators, levels):
    stop = CLOCK_DELAY + (WARMUP + len(levels) - 1) * PERIOD + 0.65e-9 + DECISION_DELAY
    pwl = " ".join(f"{time:.6e} {value:.9f}" for time, value in staircase_pwl(levels))
    # The drawn row comes in signoff's netlist, so its schematic levels are left out
    flat = drawn_row()
    levels_used = LEVELS[2:] if flat else LEVELS
    nodes = [latch_nodes(comparator, flat) for comparator in comparators]
    saved = " ".join(f"v({node})" for latch in nodes for node in latch.values())
    columns = " ".join(f"v({latch['latp']},{latch['latn']}) v({latch['clk_b']})" for latch in nodes)
    includes = "\n".join(f".include {level}" for level in levels_used)
    path.write_text(f"""* Calgray linearity staircase on the comparator array
.include {environment('SIGNOFF_HEADER')}
.include {environment('SIGNOFF_NETLIST')}
{includes}
{fixture(array=True)}

.param period={PERIOD} clk_delay={CLOCK_DELAY} pd_level=0
Vin vin_source 0 pwl({pwl})
.options klu

.control
set num_threads=1
save v(vin) v(vin_source) v(vrefp) v(vrefn) v(xdut.clk_buf) {saved}
tran 10p {stop:.6e} 0 50p
wrdata {path.with_suffix('.txt')} v(vin) v(vin_source) v(vrefp) v(vrefn) v(xdut.clk_buf) {columns}
.endc
.end
""")


def simulate(folder, name, comparators, levels, vdd):
    schedule = cycles(comparators, levels)
    deck = folder / f"{name}.sp"
    write_deck(deck, comparators, [level for _, level in schedule])
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=output, stderr=subprocess.STDOUT,
                                cwd=folder)
    text = log.read_text()
    if result.returncode != 0 or "error" in text.lower():
        raise SystemExit(f"ngspice failed on {name}; see {log}")

    names = ["vin", "vin_source", "vrefp", "vrefn", "clk_buf"]
    for c in comparators:
        names += [f"split{c}", f"clk_b{c}"]
    waves = read_wrdata(deck.with_suffix(".txt"), names)
    edges = waves.edges("clk_buf", vdd / 2, rising=False)
    if edges.size < WARMUP + len(schedule):
        raise SystemExit(f"{name}: {edges.size} sampling edges, expected {WARMUP + len(schedule)}")
    edges = edges[WARMUP:WARMUP + len(schedule)]
    edges = np.array([edge for (comparator, _), edge in zip(schedule, edges) if comparator is not None])

    # CROSSINGS
    crossings, crossed_high = [], []
    for c, edge in zip(comparators, edges):
        try:
            _, crossing, high = staircase.regeneration_crossing(
                waves.time, waves[f"split{c}"], waves[f"clk_b{c}"], vdd, edge - 0.1e-9, edge + DECISION_DELAY)
        except ValueError as error:
            raise SystemExit(f"{name}: comparator {c} at the clk_buf edge at {edge:.6g} s: {error}") from None
        crossings.append(crossing)
        crossed_high.append(high)
    decisions = np.array([waves.sample(f"split{c}", [edge + DECISION_DELAY])[0] > 0
                          for c, edge in zip(comparators, edges)])

    # The trip point is taken on the settled input. The pin itself dips at
    # the sampling edge, as the clock kicks back through the input pairs.
    levels = waves.sample("vin_source", edges)
    settling = np.abs(waves.sample("vin", edges - SETTLED_BEFORE) - levels)
    kick = np.abs(waves.sample("vin", edges) - levels)
    references = waves.sample("vrefn", edges), waves.sample("vrefp", edges)
    return (levels, np.array(crossings), np.array(crossed_high), decisions, settling, kick, references,
            len(schedule))


def bisect(folder, comparator, vdd, bracket, steps):
    """Trip point of one comparator from a DC input, by halving the bracket."""
    low, high = bracket
    for step, level in enumerate([low, high]):
        decided_high = simulate(folder, f"bisect_{comparator}_{step}", [comparator], [level], vdd)[3][0]
        if decided_high != (step == 1):
            raise SystemExit(f"comparator {comparator}: the bracket {low:.6f} V to {high:.6f} V "
                             "does not hold its trip point")
    for step in range(2, steps):
        middle = 0.5 * (low + high)
        if simulate(folder, f"bisect_{comparator}_{step}", [comparator], [middle], vdd)[3][0]:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high), high - low


def main():
    parser = argparse.ArgumentParser(description="trip points of the 31 comparators by staircase search")
    parser.add_argument("--only", type=int, nargs="*", help="comparators to search (default: all)")
    parser.add_argument("--check", type=int, nargs="*", default=[],
                        help="comparators to bisect on a DC input as well, for comparison")
    options = parser.parse_args()

    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    chosen = options.only or list(range(1, COMPARATORS + 1))
    if not all(1 <= c <= COMPARATORS for c in chosen):
        raise SystemExit(f"comparators are numbered 1 to {COMPARATORS}")

    # SEARCH
    corner = environment("SIGNOFF_CORNER")
    tau, reference = REGENERATION.get(corner, REGENERATION["tt_27C_1v80"])
    settings = staircase.Settings(tolerance=TOLERANCE, tau=tau, reference=reference, first_step=4e-3,
                                  stairs=STAIRS)
    print(f"corner {corner}: tau {tau * 1e12:.0f} ps, crossing at 1 mV {reference * 1e12:.0f} ps"
          + ("" if corner in REGENERATION else ", the figures of tt_27C_1v80"))
    comparators = staircase.start([1.0 + c * LSB for c in chosen])
    settling, kick, vrefn, vrefp, total, stairs = np.nan, np.nan, [], [], 0, 0
    for stair in range(1, settings.stairs + 1):
        indices = staircase.active(comparators)
        if not indices:
            break
        stairs = stair
        numbers = [chosen[i] for i in indices]
        levels = [comparators[i].level for i in indices]
        levels, crossings, crossed_high, decisions, error, kick, (low, high), count = simulate(
            folder, f"stair_{stair}", numbers, levels, vdd)
        learnt = staircase.update(comparators, indices, levels, crossings, crossed_high, decisions, settings)
        settling, kick = error.max(), kick.max()
        vrefn += list(low)
        vrefp += list(high)
        total += WARMUP + count
        finite = crossings[np.isfinite(crossings)]
        reach = f"{finite.min() * 1e12:.0f} to {finite.max() * 1e12:.0f} ps" if finite.size else "none"
        steps = collections.Counter(comparators[i].step for i in indices)
        print(f"staircase {stair}: {len(indices)} comparators in {count} cycles, widest bracket "
              f"{max(comparators[i].width for i in indices) * 1e3:.4f} mV, crossings {reach}, "
              f"{np.count_nonzero(~np.isfinite(crossings))} short of vdd/2, tau {learnt * 1e12:.1f} ps, steps "
              + ", ".join(f"{name} {number}" for name, number in sorted(steps.items())))
    try:
        trips = staircase.trips(comparators)
    except ValueError as error:
        raise SystemExit(f"{error} after {stairs} staircases") from None

    # RESULTS
    vrefn, vrefp = float(np.mean(vrefn)), float(np.mean(vrefp))
    table = np.column_stack([chosen, trips, trips - (vrefn + np.array(chosen) * (vrefp - vrefn) / 32)])
    np.savetxt(folder / "trips.csv", table, fmt=["%d", "%.7f", "%.7f"], delimiter=",",
               header="comparator,trip_v,from_ideal_v", comments="")
    print(f"staircases = {stairs}")
    print(f"cycles = {total}")

    # input 0.2 ns before the edge, and its dip at the edge, in the last staircase
    print(f"vin_settling_mv = {settling * 1e3:.4f}")
    print(f"vin_kick_mv = {kick * 1e3:.4f}")
    if len(chosen) == COMPARATORS:
        result = measure.dnl(trips, vrefn, vrefp)
        print(f"dnl_max_lsb = {result.dnl_max:.4f}")
        print(f"dnl_min_lsb = {result.dnl_min:.4f}")
        print(f"missing_codes = {result.missing_codes}")
    else:
        for number, trip in zip(chosen, trips):
            print(f"trip_{number}_v = {trip:.7f}")

    # CHECK
    for number in options.check:
        if number not in chosen:
            raise SystemExit(f"comparator {number} was not searched by the staircase")
        ideal = 1.0 + number * LSB
        trip, width = bisect(folder, number, vdd, (ideal - 4 * LSB, ideal + 4 * LSB), BISECTION_STEPS)
        difference = trips[chosen.index(number)] - trip
        print(f"bisection_{number}_v = {trip:.7f}")
        print(f"bisection_{number}_width_mv = {width * 1e3:.4f}")
        print(f"difference_{number}_lsb = {difference / ((vrefp - vrefn) / 32):.4f}")


if __name__ == "__main__":
    main()
