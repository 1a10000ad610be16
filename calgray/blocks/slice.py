from dataclasses import dataclass

import numpy as np

from calgray.blocks.run import SimulationError, figures
from calgray.wrdata import Waveforms, read_wrdata

LSB = 0.6 / 32                  # V, ideal step of the ladder between 1.0 and 1.6 V
TAPS = (1, 31)
SEGMENTS = 32
NARROW = 5.12e-3                # V, half-width of the first bracket about the expected offset
WIDE = 4 * LSB                  # V, added on the side where a narrow bracket missed
RESOLUTION = 40e-6              # V, bracket width at which an offset search stops
SPLIT_FLOOR = 10e-3             # V, least latch split at which a decision is read
OVERDRIVES = (10e-6, 100e-6, 1e-3, 10e-3)
FITTED = 3                      # the overdrives up to 1 mV set tau
KICKBACK_TAP = 1.3
KICKBACK_STEP = 50e-3
CLOCK_FALL = 100e-12
HALF_PERIOD = 1.25e-9


@dataclass
class Offsets:
    seeds: tuple
    nominal: np.ndarray         # V, mismatch-free offset at taps 1 and 31
    per_seed: np.ndarray        # V, shape (len(seeds), 2)
    sigma: float | None         # V, pooled about each tap's mean
    mean: np.ndarray | None     # V, at taps 1 and 31
    resolution: float           # V, widest final bracket of any search


@dataclass
class Regeneration:
    tau: float                  # s
    reference_overdrive: float  # V
    reference_time: float       # s, decision time at reference_overdrive on the fitted line
    deadline: float             # s, clk_buf falling to clk_late falling
    trip: float                 # V, mismatch-free trip point of the slice at tap 1 against its tap
    overdrives: np.ndarray      # V
    times_above: np.ndarray     # s, decision times with vin above the trip point
    times_below: np.ndarray     # s, and below it
    times: np.ndarray           # s, mean of the two sides
    residual: float             # s, rms distance of the fitted points from the line
    large_error: float          # s, distance of the 10 mV point from the line

    @property
    def local_tau(self):
        """Slope between neighbouring overdrives, s, which a straight line keeps equal."""
        return -np.diff(self.times) / np.diff(np.log(self.overdrives))


@dataclass
class Kickback:
    above: float                # C per slice, positive when drawn out of the tap node
    balanced: float
    below: float
    window: float               # s, clk falling to the balanced decision, or to clk rising without one
    balanced_decided: bool      # the balanced latch decided before clk rose
    above_evaluation: float     # C per slice, clk falling to clk rising
    balanced_evaluation: float
    below_evaluation: float
    evaluation: float           # s, clk falling to clk rising
    above_peak: float           # A per slice, largest current drawn from the taps
    balanced_peak: float
    below_peak: float
    trip: float                 # V, trip point of slice 1 against the shared tap
    segment_resistance: float   # Ohm, one tap_segment at this corner
    input_above: float          # C per slice drawn from vin over the same window
    input_balanced: float
    input_below: float

    def tap_shift(self, charge, window, tap=SEGMENTS // 2, resistance=None):
        """Shift of a ladder tap when every one of the 31 slices draws charge over window."""
        return tap_shift(charge, window, tap, self.segment_resistance if resistance is None else resistance)


# ARITHMETIC

def pooled_sigma(per_seed):
    per_seed = np.asarray(per_seed, dtype=float)
    if per_seed.ndim != 2 or per_seed.shape[0] < 2:
        raise ValueError(f"a pooled sigma needs at least two samples a tap, got shape {per_seed.shape}")
    if not np.all(np.isfinite(per_seed)):
        raise ValueError("offsets are not finite")
    deviations = per_seed - per_seed.mean(axis=0)
    return float(np.sqrt(np.sum(deviations ** 2) / (per_seed.size - per_seed.shape[1])))


def fit_regeneration(overdrives, times):
    """Line of decision time against ln(overdrive): tau, intercept at 1 V, rms residual."""
    overdrives = np.asarray(overdrives, dtype=float)
    times = np.asarray(times, dtype=float)
    if overdrives.shape != times.shape or overdrives.size < 3:
        raise ValueError("the fit needs at least three overdrives, each with one time")
    if np.any(overdrives <= 0) or not np.all(np.isfinite(times)):
        raise ValueError("overdrives must be positive and times finite")
    slope, intercept = np.polyfit(np.log(overdrives), times, 1)
    if not slope < 0:
        raise ValueError(f"decision time does not fall with overdrive (slope {slope:.3g} s)")
    residual = times - (intercept + slope * np.log(overdrives))
    return float(-slope), float(intercept), float(np.sqrt(np.mean(residual ** 2)))


def tap_shift(charge, window, tap, resistance):
    """Tap voltage shift in a ladder of 32 segments with 31 slices drawing charge/window each."""
    if not 0 < tap < SEGMENTS:
        raise ValueError(f"tap {tap} is not inside the ladder")
    if not window > 0:
        raise ValueError(f"window must be positive, got {window}")
    return tap * (SEGMENTS - tap) / 2 * resistance * charge / window


def decision_time(waves, start_name, positive, negative, vdd):
    """Time from start_name falling through vdd/2 to |positive - negative| reaching vdd/2, and that edge."""
    start = waves.edges(start_name, vdd / 2, rising=False)
    split = Waveforms(waves.time, {"split": np.abs(waves[positive] - waves[negative])}, waves.source)
    crossings = split.edges("split", vdd / 2, rising=True)
    crossings = crossings[crossings > start[0]]
    if crossings.size == 0:
        raise ValueError(f"{waves.source}: the latch split never reaches vdd/2 after {start_name} falls")
    return float(crossings[0] - start[0]), float(start[0])


def charge(waves, names, start, stop):
    """Integral of the sum of the named currents from start to stop."""
    if not stop > start:
        raise ValueError(f"empty window {start:.4g} to {stop:.4g} s")
    if stop > waves.time[-1] or start < waves.time[0]:
        raise ValueError(f"{waves.source}: window {start:.4g} to {stop:.4g} s is outside the run")
    current = sum(waves[name] for name in names)
    inside = (waves.time > start) & (waves.time < stop)
    time = np.concatenate(([start], waves.time[inside], [stop]))
    values = np.interp(time, waves.time, current)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(time)))


# DECK PIECES

def _row(index, low, high, vin, clock=None):
    """A comparator row with its ends held, its own bias and a 50 Ohm input at vin plus vin{index}_step."""
    lines = [
        f"Vlow{index} low{index}_source 0 {low}",
        f"Rlow{index} low{index}_source low{index}_meter 0.1",
        f"Vlow{index}_meter low{index}_meter low{index} 0",
        f"Vhigh{index} high{index}_source 0 {high}",
        f"Rhigh{index} high{index}_source high{index}_meter 0.1",
        f"Vhigh{index}_meter high{index}_meter high{index} 0",
        f"Vpd{index} pd{index}_source 0 0",
        f"Rpd{index} pd{index}_source pd{index} 1k",
        f"Vref{index} ref{index}_source 0 1.6",
        f"Rref{index} ref{index}_source ref{index} 2",
        f"xbias{index} pd{index} ref{index} vbn{index} vdd 0 bias",
        f"Vin{index}_base vin{index}_base 0 {vin}",
        f"Vin{index}_step vin{index}_source vin{index}_base 0",
        f"Rin{index} vin{index}_source vin{index} 50",
    ]
    if clock is None:
        clock = f"clk{index}"
        lines += [f"Vclk{index} clk{index}_source 0 pulse({{vdd}} 0 {CLOCK_FALL} 50p 50p 1.2n 2.5n)",
                  f"Rclk{index} clk{index}_source clk{index} 50"]
    lines += [f"xrow{index} vin{index} low{index} high{index} {clock} vbn{index} "
              f"t{index}_1 t{index}_2 t{index}_3 t{index}_4 vdd 0 comparator_row",
              f"Cwire_vbn{index} vbn{index} 0 100f"]
    lines += [f"Ct{index}_{number} t{index}_{number} 0 22f" for number in range(1, 5)]
    return "\n".join(lines)


def _split(run, row, number):
    return f"v({run.inner(row, f'xslice{number}', 'latp')}) - v({run.inner(row, f'xslice{number}', 'latn')})"


def _bisection(name, source, split, centre, resolution):
    """Nutmeg that bisects one slice's trip; the caller runs the transient between the two halves.

    The first bracket is never tried at its ends. A search whose decisions all
    go one way takes a wide bracket on that side, and fails if that misses too.
    A latch still undecided at the end of a transient, once decisions on both
    sides have bracketed the trip point, is taken to sit on it, since its sign
    cannot be read. Before that, an undecided latch fails the search.
    """
    setup = f"""
let {name}_low = {centre - NARROW}
let {name}_high = {centre + NARROW}
let {name}_seen_high = 0
let {name}_seen_low = 0
let {name}_phase = 0
let {name}_try = 0
let {name}_least = 10
"""
    before = f"""
  if {name}_phase < 2
    let const.{name}_try = ({name}_low + {name}_high)/2
    alter {source} dc = $&{name}_try
  end
"""
    widen = f"""
      if {name}_phase = 0
        if {name}_seen_low = 0
          let const.{name}_high = {name}_low + {resolution}
          let const.{name}_low = {name}_low - {WIDE}
          let const.{name}_seen_low = 0
        else
          let const.{name}_low = {name}_high - {resolution}
          let const.{name}_high = {name}_high + {WIDE}
          let const.{name}_seen_high = 0
        end
        let const.{name}_phase = 1
      else
        let const.{name}_phase = 3
      end
"""
    after = f"""
  if {name}_phase < 2
    let {name}_wave = {split}
    let {name}_split = {name}_wave[length(time) - 1]
    if abs({name}_split) < {SPLIT_FLOOR!r}
      let {name}_bracketed = {name}_seen_high * {name}_seen_low
      if {name}_bracketed = 1
        let const.{name}_low = {name}_try - {resolution / 2!r}
        let const.{name}_high = {name}_try + {resolution / 2!r}
      else
        if abs({name}_split) < {name}_least
          let const.{name}_least = abs({name}_split)
        end
      end
    else
      if {name}_split gt 0
        let const.{name}_high = {name}_try
        let const.{name}_seen_high = 1
      else
        let const.{name}_low = {name}_try
        let const.{name}_seen_low = 1
      end
    end
  end
  if {name}_phase < 2
    if {name}_high - {name}_low < {resolution * 1.0001}
      let {name}_both = {name}_seen_high * {name}_seen_low
      if {name}_both = 1
        let const.{name}_phase = 2
      else{widen}      end
    end
  end
  if {name}_phase < 2
    let const.busy = 1
  end
"""
    report = f"""
if {name}_phase = 2
  let {name}_trip = ({name}_low + {name}_high)/2
  let {name}_width = {name}_high - {name}_low
  echo "{name}_trip = $&{name}_trip"
  echo "{name}_width = $&{name}_width"
  echo "{name}_least_split = $&{name}_least"
else
  echo "{name}: every decision went one way, so the trip point is outside the bracket"
end
"""
    return setup, before, after, report


def _search(run, name, title, body, saves, searches, transient, keep=(), setup="", tail="", header=None,
            limit=40):
    """Run body with the bisections in searches, sharing every transient, then tail.

    keep names (vector, expression) pairs copied into const after every
    transient, since destroy all removes the transient's own vectors.
    """
    parts = [_bisection(*search) for search in searches]
    control = "\n".join([
        ".options klu",
        ".control",
        "set num_threads=1",
        "save " + " ".join(saves),
        *[f"let {vector} = 0" for vector, _ in keep],
        setup,
        *[part[0] for part in parts],
        "let step = 0",
        "let busy = 1",
        f"while step < {limit}",
        "  if busy = 0",
        "    break",
        "  end",
        *[part[1] for part in parts],
        f"  {transient}",
        "  let const.busy = 0",
        *[f"  let const.{vector} = {expression}" for vector, expression in keep],
        *[part[2] for part in parts],
        "  destroy all",
        "  let const.step = const.step + 1",
        "end",
        "echo \"transients = $&step\"",
        *[part[3] for part in parts],
        tail,
        ".endc",
    ])
    log = run.simulate(name, title, body + "\n" + control, header=header)
    found = figures(log)
    results = {}
    for search in searches:
        key = search[0]
        if f"{key}_trip" not in found:
            raise SimulationError(f"{name}: no trip point for {key}; see {run.folder / (name + '.log')}")
        if found[f"{key}_least_split"] < SPLIT_FLOOR:
            raise SimulationError(f"{name}: the latch of {key} split only {found[f'{key}_least_split']:.3g} V "
                                  f"by the end of a transient, too little to read its decision")
        results[key] = (found[f"{key}_trip"], found[f"{key}_width"])
    return results, found


# OFFSETS

def _offset_run(run, name, header, centres):
    """Trip points of the slices at taps 1 and 31 against their own tap nodes, in one deck."""
    body = "\n".join([
        "Vdd vdd 0 {vdd}",
        "* ROW 1, TAPS 1 TO 4",
        _row(1, 1.0, 1.0 + 4 * LSB, 1.0 + LSB),
        "* ROW 8, TAPS 29 TO 32",
        _row(8, 1.0 + 28 * LSB, 1.6, 1.0 + 31 * LSB),
    ])
    taps = (run.inner("xrow1", "tap1"), run.inner("xrow8", "tap3"))
    nodes = [run.inner("xrow1", "xslice1", "latp"), run.inner("xrow1", "xslice1", "latn"),
             run.inner("xrow8", "xslice3", "latp"), run.inner("xrow8", "xslice3", "latn")]
    saves = [f"v({node})" for node in (*taps, *nodes)]

    # The trip point is taken against the slice's own tap node, which
    # mismatch in the row's segments moves off the ideal tap.
    # Control values print with six digits, so the nodes go out as their
    # distance from the ideal taps.
    ideal = (1.0 + LSB, 1.0 + 31 * LSB)
    keep = [("tap1_node", f"v({taps[0]})[0] - {ideal[0]!r}"), ("tap31_node", f"v({taps[1]})[0] - {ideal[1]!r}")]
    tail = "echo \"tap1_node = $&tap1_node\"\necho \"tap31_node = $&tap31_node\""
    searches = [("tap1", "vin1_step", _split(run, "xrow1", 1), centres[0], RESOLUTION),
                ("tap31", "vin8_step", _split(run, "xrow8", 3), centres[1], RESOLUTION)]

    # Only the sign of the split is read. 20 uV from the trip point the latch
    # has split by a tenth of a volt 0.5 ns after the edge at tt, and by less
    # than 10 mV 0.7 ns after it at ss_m20C_1v71.
    transient = f"tran 10p {CLOCK_FALL + 0.9e-9}"
    results, found = _search(run, name, "Slice offsets at taps 1 and 31 by bisection", body, saves,
                             searches, transient, keep=keep, tail=tail, header=header)
    for key in ("tap1_node", "tap31_node"):
        if key not in found:
            raise SimulationError(f"{name}: no {key} printed")
    trips = np.array([results["tap1"][0], results["tap31"][0]])
    nodes = np.array([found["tap1_node"], found["tap31_node"]])
    width = max(results["tap1"][1], results["tap31"][1])
    return trips - nodes, width


def offsets(run, seeds=()):
    seeds = tuple(int(seed) for seed in seeds)
    if len(seeds) == 1:
        raise ValueError("one seed gives no sigma; pass none or at least two")
    nominal, resolution = _offset_run(run, "offsets_nominal", None, (0.0, 0.0))
    per_seed = np.empty((len(seeds), 2))
    for index, seed in enumerate(seeds):
        per_seed[index], width = _offset_run(run, f"offsets_seed{seed}", run.mismatch_header(seed), nominal)
        resolution = max(resolution, width)
    if seeds:
        return Offsets(seeds, nominal, per_seed, pooled_sigma(per_seed), per_seed.mean(axis=0), resolution)
    return Offsets(seeds, nominal, per_seed, None, None, resolution)


# REGENERATION

def _wrdata(stem, vectors):
    return f"wrdata {stem}.txt " + " ".join(vectors)


def regeneration(run):
    latp, latn = run.inner("xrow1", "xslice1", "latp"), run.inner("xrow1", "xslice1", "latn")
    tap = run.inner("xrow1", "tap1")
    body = "\n".join([
        "Vdd vdd 0 {vdd}",
        "* ROW AT TAPS 1 TO 4",
        _row(1, 1.0, 1.0 + 4 * LSB, 1.0 + LSB, clock="clk_row"),
        "* CLOCK DRIVER",
        f"Vclk clk_source 0 pulse({{vdd}} 0 {CLOCK_FALL} 50p 50p 1.2n 2.5n)",
        "Rclk clk_source clk 50",
        "xclock clk pd1 clk_buf clk_late vdd 0 clock_driver",
        "Vclk_meter clk_buf clk_row 0",
        "* The decoder and wire loads are those of calgray_array. The other seven",
        "* rows are a capacitor that takes this row's clock charge seven times,",
        "* set after the first transient.",
        "Cdecoder_clk_buf clk_buf 0 205f",
        "Cwire_clk_buf clk_buf 0 200f",
        "Cdecoder_clk_late clk_late 0 177f",
        "Cwire_clk_late clk_late 0 120f",
        "Crows clk_buf 0 1f",
    ])
    vectors = ["v(clk)", "v(clk_buf)", "v(clk_late)", f"v({latp})", f"v({latn})"]
    saves = vectors + [f"v({tap})", "i(vclk_meter)"]
    # The run ends before clk_buf rises at ff_85C_1v89, and gives a latch a
    # few uV from its trip point time to decide at ss_m20C_1v71.
    stop = CLOCK_FALL + 1.4e-9
    transient = f"tran 5p {stop}"
    ideal = 1.0 + LSB

    # ROW CLOCK LOAD
    setup = "\n".join([
        "let row_charge = 0",
        "let rows_capacitance = 0",
        f"tran 5p {stop}",
        f"meas tran row_charge_raw integ i(vclk_meter) from=0 to={stop}",
        "let const.row_charge = row_charge_raw",
        f"let const.rows_capacitance = 7*abs(row_charge_raw)/{run.vdd!r}",
        "destroy all",
        "alter crows = $&rows_capacitance",
        "echo \"row_clock_charge = $&row_charge\"",
        "echo \"rows_capacitance = $&rows_capacitance\"",
    ])

    # OVERDRIVES
    runs = []
    for index, overdrive in enumerate(OVERDRIVES):
        for side, sign in (("above", 1), ("below", -1)):
            runs += [f"let vin_try = trip_trip + {sign * overdrive!r}",
                     "alter vin1_step dc = $&vin_try",
                     transient,
                     "set wr_vecnames",
                     "set wr_singlescale",
                     _wrdata(f"regeneration_{side}{index}", vectors),
                     "destroy all"]
    tail = "\n".join([
        "echo \"tap_node = $&tap_node\"",
        "if trip_phase = 2",
        *["  " + line for line in runs],
        "end",
    ])

    # Both sides of the trip point are timed, so that an error in it cancels
    # to first order in their mean.
    searches = [("trip", "vin1_step", _split(run, "xrow1", 1), 0.0, 2.5e-6)]
    results, found = _search(run, "regeneration", "Slice regeneration at tap 1, clocked by the clock driver",
                             body, saves, searches, transient, keep=[("tap_node", f"v({tap})[0] - {ideal!r}")],
                             tail=tail, setup=setup)
    if "tap_node" not in found:
        raise SimulationError("regeneration: no tap_node printed")
    trip = results["trip"][0] - found["tap_node"]

    above, below, deadlines = [], [], []
    for index in range(len(OVERDRIVES)):
        for side, times in (("above", above), ("below", below)):
            waves = read_wrdata(run.folder / f"regeneration_{side}{index}.txt")
            time, clock_edge = decision_time(waves, "clk_buf", latp, latn, run.vdd)
            times.append(time)
            late = waves.edges("clk_late", run.vdd / 2, rising=False)
            late = late[late > clock_edge]
            if late.size == 0:
                raise SimulationError(f"{waves.source}: clk_late does not fall after clk_buf")
            deadlines.append(late[0] - clock_edge)
    overdrives = np.array(OVERDRIVES)
    above, below = np.array(above), np.array(below)
    times = (above + below) / 2
    tau, intercept, residual = fit_regeneration(overdrives[:FITTED], times[:FITTED])
    reference = overdrives[FITTED // 2]
    large_error = float(times[-1] - (intercept - tau * np.log(overdrives[-1])))
    if np.ptp(deadlines) > 1e-12:
        raise SimulationError(f"regeneration: clk_late moves by {np.ptp(deadlines):.3g} s between runs")
    return Regeneration(tau, float(reference), float(intercept - tau * np.log(reference)),
                        float(np.median(deadlines)), float(trip), overdrives, above, below, times, residual,
                        large_error)


# KICK-BACK

def kickback(run):
    latp, latn = run.inner("xrow1", "xslice1", "latp"), run.inner("xrow1", "xslice1", "latn")
    body = "\n".join([
        "Vdd vdd 0 {vdd}",
        "* ROW WITH BOTH ENDS AT ONE VOLTAGE",
        _row(1, KICKBACK_TAP, KICKBACK_TAP, KICKBACK_TAP),
        "* SEGMENT RESISTANCE",
        f"Vsegment_a segment_a 0 {KICKBACK_TAP}",
        "xsegment segment_a segment_b tap_segment",
        f"Vsegment_b segment_b 0 {KICKBACK_TAP - 0.01}",
    ])
    vectors = ["v(clk1)", f"v({latp})", f"v({latn})", "i(vlow1_meter)", "i(vhigh1_meter)", "i(vin1_step)"]
    saves = vectors + ["i(vsegment_b)"]
    stop = CLOCK_FALL + HALF_PERIOD + 0.15e-9

    cases = (("above", f"{KICKBACK_STEP!r}"), ("balanced", "trip_trip"), ("below", f"{-KICKBACK_STEP!r}"))
    runs = []
    for case, value in cases:
        runs += [f"let vin_try = {value}",
                 "alter vin1_step dc = $&vin_try",
                 f"tran 5p {stop}",
                 "set wr_vecnames",
                 "set wr_singlescale",
                 _wrdata(f"kickback_{case}", vectors),
                 "destroy all"]
    tail = "\n".join([
        "echo \"segment_current = $&segment_current\"",
        "if trip_phase = 2",
        *["  " + line for line in runs],
        "end",
    ])
    searches = [("trip", "vin1_step", _split(run, "xrow1", 1), 0.0, 10e-6)]
    keep = [("segment_current", "i(vsegment_b)[0]")]
    results, found = _search(run, "kickback", "Slice kick-back into a tap held at 1.3 V", body, saves, searches,
                             f"tran 5p {CLOCK_FALL + 0.9e-9}", keep=keep, tail=tail)
    if not found.get("segment_current"):
        raise SimulationError("kickback: no segment current printed")
    resistance = 0.01 / found["segment_current"]

    currents = ("i(vlow1_meter)", "i(vhigh1_meter)")
    windows, charges, evaluation_charges, peaks, inputs = {}, {}, {}, {}, {}
    for case, _ in cases:
        waves = read_wrdata(run.folder / f"kickback_{case}.txt")
        falling = waves.edges("clk1", run.vdd / 2, rising=False)[0]
        rising = waves.edges("clk1", run.vdd / 2, rising=True)
        rising = rising[rising > falling]
        if rising.size == 0:
            raise SimulationError(f"{waves.source}: clk does not rise after it falls")
        windows[case] = (waves, falling, rising[0])
    # A latch held within microvolts of its trip point may still be balanced
    # when clk rises at ss_m20C_1v71, and then the window is the whole
    # evaluation.
    balanced, falling, rising = windows["balanced"]
    split = Waveforms(balanced.time, {"split": np.abs(balanced[latp] - balanced[latn])}, balanced.source)
    decided = split["split"].max() > run.vdd / 2
    if decided:
        decision = split.edges("split", run.vdd / 2, rising=True)
        decision = decision[decision > falling]
        decided = decision.size > 0 and decision[0] < rising
    window = float(decision[0] - falling) if decided else float(rising - falling)
    for case, (waves, falling, rising) in windows.items():
        charges[case] = charge(waves, currents, falling, falling + window) / 4
        # vin1_step carries the row's input current from its negative node to its positive one
        inputs[case] = -charge(waves, ["i(vin1_step)"], falling, falling + window) / 4
        evaluation_charges[case] = charge(waves, currents, falling, rising) / 4
        inside = (waves.time >= falling) & (waves.time <= rising)
        current = (waves[currents[0]] + waves[currents[1]])[inside] / 4
        peaks[case] = float(current[np.argmax(np.abs(current))])
    evaluation = float(np.mean([rising - falling for _, falling, rising in windows.values()]))
    return Kickback(charges["above"], charges["balanced"], charges["below"], window, bool(decided),
                    evaluation_charges["above"], evaluation_charges["balanced"], evaluation_charges["below"],
                    evaluation, peaks["above"], peaks["balanced"], peaks["below"], results["trip"][0],
                    float(resistance), inputs["above"], inputs["balanced"], inputs["below"])


# REPORT

def print_offsets(result):
    for index, tap in enumerate(TAPS):
        print(f"slice_offset_nominal_tap{tap}_mv = {result.nominal[index] * 1e3:.5f}")
    for row, seed in enumerate(result.seeds):
        for index, tap in enumerate(TAPS):
            print(f"slice_offset_seed{seed}_tap{tap}_mv = {result.per_seed[row, index] * 1e3:.5f}")
    if result.sigma is not None:
        for index, tap in enumerate(TAPS):
            print(f"slice_offset_mean_tap{tap}_mv = {result.mean[index] * 1e3:.5f}")
        print(f"slice_offset_sigma_mv = {result.sigma * 1e3:.5f}")
    print(f"slice_offset_resolution_mv = {result.resolution * 1e3:.5f}")


def print_regeneration(result):
    print(f"regeneration_tau_ps = {result.tau * 1e12:.3f}")
    print(f"regeneration_reference_overdrive_uv = {result.reference_overdrive * 1e6:.1f}")
    print(f"regeneration_reference_time_ps = {result.reference_time * 1e12:.3f}")
    print(f"regeneration_residual_ps = {result.residual * 1e12:.3f}")
    print(f"regeneration_large_error_ps = {result.large_error * 1e12:.3f}")
    print(f"regeneration_trip_mv = {result.trip * 1e3:.5f}")
    print(f"decision_deadline_ps = {result.deadline * 1e12:.3f}")
    for low, high, tau in zip(result.overdrives, result.overdrives[1:], result.local_tau):
        print(f"regeneration_tau_{low * 1e6:.0f}uv_{high * 1e6:.0f}uv_ps = {tau * 1e12:.3f}")
    for overdrive, above, below in zip(result.overdrives, result.times_above, result.times_below):
        label = f"{overdrive * 1e6:.0f}uv"
        print(f"decision_time_above_{label}_ps = {above * 1e12:.3f}")
        print(f"decision_time_below_{label}_ps = {below * 1e12:.3f}")


def print_kickback(result):
    for case in ("above", "balanced", "below"):
        print(f"kickback_{case}_fc = {getattr(result, case) * 1e15:.4f}")
    for case in ("above", "balanced", "below"):
        print(f"kickback_input_{case}_fc = {getattr(result, 'input_' + case) * 1e15:.4f}")
    print(f"kickback_window_ps = {result.window * 1e12:.3f}")
    print(f"kickback_balanced_decided = {int(result.balanced_decided)}")
    for case in ("above", "balanced", "below"):
        print(f"kickback_{case}_evaluation_fc = {getattr(result, case + '_evaluation') * 1e15:.4f}")
    print(f"kickback_evaluation_ps = {result.evaluation * 1e12:.3f}")
    print(f"kickback_trip_mv = {result.trip * 1e3:.5f}")
    print(f"kickback_segment_resistance_ohm = {result.segment_resistance:.4f}")
    for case in ("above", "balanced", "below"):
        shift = result.tap_shift(getattr(result, case), result.window)
        print(f"kickback_tap16_shift_{case}_uv = {shift * 1e6:.3f}")
        shift = result.tap_shift(getattr(result, case + "_evaluation"), result.evaluation)
        print(f"kickback_tap16_shift_{case}_evaluation_uv = {shift * 1e6:.3f}")
    for case in ("above", "balanced", "below"):
        peak = getattr(result, case + "_peak")
        print(f"kickback_{case}_peak_ua = {peak * 1e6:.3f}")
        shift = tap_shift(peak, 1.0, SEGMENTS // 2, result.segment_resistance)
        print(f"kickback_tap16_peak_shift_{case}_uv = {shift * 1e6:.3f}")
