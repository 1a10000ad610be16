from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from calgray.blocks.run import SimulationError, figures
from calgray.wrdata import read_wrdata

ROW, SLICE, TAP = "xrow4", "xslice4", "tap16"
FIT_STOP = 3e9          # Hz, top of the two-pole fit
ERROR_STOP = 2e9        # Hz, top of the band the fit error is judged over
SWEEP_SPAN = 0.3        # V each side of the tap
SWEEP_STEP = 20e-3      # V
FINE_SPAN = 60e-3       # V each side of the tap, swept again in fine steps
FINE_STEP = 5e-3        # V
SLOPE_SPAN = 10e-3      # V each side of balance for the DC slope
GAIN_TOLERANCE = 0.02   # DC slope against the AC gain
DENSITY_FREQUENCY = 1e6


@dataclass
class PreampFigures:
    gain: float                 # differential, (outp - outn) / (vin - tap)
    poles: tuple                # Hz, lower first
    fit_error: float            # worst relative error of the fit up to ERROR_STOP
    transfer_input: np.ndarray  # V, vin - tap
    transfer_output: np.ndarray # V, outp - outn
    noise: float                # V rms, input-referred
    noise_density: float        # V/sqrt(Hz), input-referred at DENSITY_FREQUENCY
    tap: float                  # V, tap 16 at balance
    bandwidth: float            # Hz, -3 dB of the simulated response
    frequency: np.ndarray       # Hz, AC sweep
    response: np.ndarray        # complex (outp - outn) / (vin - tap)


def two_pole(frequency, gain, pole1, pole2):
    return gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))


def fit_poles(frequency, response, stop=FIT_STOP):
    """Gain and poles of gain / ((1 + jf/p1)(1 + jf/p2)) fitted to a complex response up to stop."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    band = frequency <= stop
    if np.count_nonzero(band) < 4:
        raise ValueError(f"only {np.count_nonzero(band)} points up to {stop:.3g} Hz to fit two poles to")
    if not np.all(np.isfinite(response[band])) or np.any(response[band] == 0):
        raise ValueError("the response is zero or not finite inside the fit band")
    frequency, response = frequency[band], response[band]

    # starting point: the -3 dB frequency and a second pole well above it
    start_gain = response[0].real
    magnitude = np.abs(response)
    below = np.flatnonzero(magnitude < abs(start_gain) / np.sqrt(2))
    corner = frequency[below[0]] if below.size else frequency[-1]

    # relative error, so the band's low-gain end weighs as much as its start
    def residual(parameters):
        gain, pole1, pole2 = parameters[0], np.exp(parameters[1]), np.exp(parameters[2])
        error = two_pole(frequency, gain, pole1, pole2) / response - 1
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, [start_gain, np.log(corner), np.log(5 * corner)], method="lm")
    if not result.success:
        raise ValueError(f"the two-pole fit did not converge: {result.message}")
    gain = float(result.x[0])
    pole1, pole2 = sorted(float(value) for value in np.exp(result.x[1:]))
    return gain, (pole1, pole2)


def fit_error(frequency, response, gain, poles, stop=ERROR_STOP):
    frequency = np.asarray(frequency, dtype=float)
    band = frequency <= stop
    if not np.any(band):
        raise ValueError(f"no point of the response lies below {stop:.3g} Hz")
    model = two_pole(frequency[band], gain, *poles)
    return float(np.max(np.abs(model / np.asarray(response)[band] - 1)))


def bandwidth(frequency, response):
    """Frequency at which the magnitude first falls 3 dB below its first point, interpolated in log f."""
    magnitude = np.abs(response)
    level = magnitude[0] / np.sqrt(2)
    below = np.flatnonzero(magnitude < level)
    if below.size == 0 or below[0] == 0:
        raise ValueError("the response never falls 3 dB below its first point")
    index = below[0]
    fraction = (magnitude[index - 1] - level) / (magnitude[index - 1] - magnitude[index])
    low, high = np.log(frequency[index - 1]), np.log(frequency[index])
    return float(np.exp(low + fraction * (high - low)))


def transfer_slope(transfer_input, transfer_output, span=SLOPE_SPAN):
    """Slope of a least-squares line through the transfer within span of balance."""
    transfer_input = np.asarray(transfer_input, dtype=float)
    near = np.abs(transfer_input) <= span
    if np.count_nonzero(near) < 3:
        raise ValueError(f"fewer than three points of the transfer lie within {span * 1e3:.1f} mV of balance")
    return float(np.polyfit(transfer_input[near], np.asarray(transfer_output)[near], 1)[0])


def merge_sweeps(sweeps, span=FINE_SPAN):
    """One transfer, ascending, from a coarse sweep and a fine one whose span replaces the coarse points."""
    coarse, fine = sweeps
    outside = np.abs(coarse["transfer_input"]) > span + 1e-9
    transfer_input = np.concatenate([coarse["transfer_input"][outside], fine["transfer_input"]])
    transfer_output = np.concatenate([coarse["transfer_output"][outside], fine["transfer_output"]])
    order = np.argsort(transfer_input)
    return transfer_input[order], transfer_output[order]


def log_interpolate(frequency, values, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:.3g} Hz lies outside the sweep from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(values))))


def deck(run):
    outp = run.inner(ROW, SLICE, "outp")
    outn = run.inner(ROW, SLICE, "outn")
    sweeps = "".join(f"""let sweep_start = tap_v - {span}
let sweep_stop = tap_v + {span} + {step / 2}
dc vin $&sweep_start $&sweep_stop {step}
let transfer_input = v(vin) - v({TAP})
let transfer_output = v({outp}) - v({outn})
wrdata transfer_{name}.txt transfer_input transfer_output
destroy all
""" for name, span, step in (("coarse", SWEEP_SPAN, SWEEP_STEP), ("fine", FINE_SPAN, FINE_STEP)))
    return f"""
* SUPPLY AND REFERENCES
Vdd vdd 0 {{vdd}}
Vrefp_source vrefp_source 0 1.6
Rrefp_source vrefp_source vrefp 2
Vrefn_source vrefn_source 0 1.0
Rrefn_source vrefn_source vrefn 2

* BIAS AND CLOCK
* clk is held high, so every latch sits in reset and loads its preamp as it
* does while the preamp tracks.
Vpd pd_source 0 0
Rpd pd_source pd 1k
xbias pd vrefp vbn vdd 0 bias
Vclk clk_source 0 {{vdd}}
Rclk clk_source clk 50

* INPUT
Vin vin_source 0 dc 1.3 ac 1
Rin vin_source vin 50

* LADDER AND ROWS
xrow1 vin vrefn tap4 clk vbn t1 t2 t3 t4 vdd 0 comparator_row
xrow2 vin tap4 tap8 clk vbn t5 t6 t7 t8 vdd 0 comparator_row
xrow3 vin tap8 tap12 clk vbn t9 t10 t11 t12 vdd 0 comparator_row
xrow4 vin tap12 tap16 clk vbn t13 t14 t15 t16 vdd 0 comparator_row
xrow5 vin tap16 tap20 clk vbn t17 t18 t19 t20 vdd 0 comparator_row
xrow6 vin tap20 tap24 clk vbn t21 t22 t23 t24 vdd 0 comparator_row
xrow7 vin tap24 tap28 clk vbn t25 t26 t27 t28 vdd 0 comparator_row
xrow8 vin tap28 vrefp clk vbn t29 t30 t31 t32 vdd 0 comparator_row

* WIRE LOADS
Cwire_vin vin 0 150f
Cwire_clk clk 0 200f
Cwire_vbn vbn 0 100f

* LONE LOAD RESISTOR
Iresistor 0 resistor_node dc 1u ac 1
xresistor resistor_node 0 0 sky130_fd_pr__res_high_po W=0.69 L=12.5 mult=1 m=1

* KLU gives wrong .noise results, so the sparse solver is kept.
.option sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let tap_v = 0
let gain_low = 0
let output_noise_v = 0
let resistor_ohm = 0
let thermal_density = 0

* BALANCE
op
let const.tap_v = v({TAP})
echo "tap_v = $&tap_v"
alter vin dc = $&tap_v
op
let balance_v = v({outp}) - v({outn})
echo "balance_v = $&balance_v"
destroy all

* AC RESPONSE
ac dec 40 1meg 20g
let response = (v({outp}) - v({outn}))/(v(vin) - v({TAP}))
let response_re = real(response)
let response_im = imag(response)
wrdata ac.txt response_re response_im
destroy all

* DC TRANSFER
* Every point of a DC sweep of the whole ladder is slow here, so the span
* is swept coarsely and the middle again in fine steps.
{sweeps}
* NOISE AT BALANCE
alter vin dc = $&tap_v
noise v({outp}, {outn}) vin dec 20 1k 20g 1
let const.output_noise_v = onoise_total
setplot previous
wrdata noise.txt onoise_spectrum
echo "output_noise_v = $&output_noise_v"
destroy all

* LONE RESISTOR AGAINST 4kTR
op
let const.resistor_ohm = v(resistor_node)/1e-6
let const.thermal_density = sqrt(4*1.380649e-23*(@rin[temp] + 273.15)*const.resistor_ohm)
noise v(resistor_node) iresistor dec 10 1meg 10meg 1
setplot previous
let resistor_noise_ratio = onoise_spectrum[0]/thermal_density
echo "resistor_noise_ratio = $&resistor_noise_ratio"
.endc
"""


def measure(run):
    log = run.simulate("preamp", f"Calgray preamplifier at tap 16 in the whole ladder, latch in reset, {run.corner}",
                       deck(run))
    printed = figures(log, ["tap_v", "balance_v", "output_noise_v", "resistor_noise_ratio"])

    # A poly resistor without noise would make the estimate read low.
    if not 0.9 <= printed["resistor_noise_ratio"] <= 1.1:
        raise SimulationError(f"the lone res_high_po makes {printed['resistor_noise_ratio']:.3f} times "
                              "the noise of 4kTR, so the noise estimate cannot be trusted")

    # AC RESPONSE
    ac = read_wrdata(run.folder / "ac.txt", ["response_re", "response_im"])
    frequency = ac.time
    response = ac["response_re"] + 1j * ac["response_im"]
    gain = float(response[0].real)
    if not gain > 0:
        raise SimulationError(f"the preamp's gain at {frequency[0]:.3g} Hz is {gain:.4g}, not positive")
    fitted_gain, poles = fit_poles(frequency, response)
    error = fit_error(frequency, response, fitted_gain, poles)

    # DC TRANSFER
    transfer_input, transfer_output = merge_sweeps(
        [read_wrdata(run.folder / f"transfer_{name}.txt", ["transfer_input", "transfer_output"])
         for name in ("coarse", "fine")])
    if transfer_input.min() > -SWEEP_SPAN + 1e-3 or transfer_input.max() < SWEEP_SPAN - 1e-3:
        raise SimulationError(f"the DC sweep covers {transfer_input.min():.3f} to {transfer_input.max():.3f} V "
                              f"about the tap, short of +-{SWEEP_SPAN} V")
    slope = transfer_slope(transfer_input, transfer_output)
    if abs(slope / gain - 1) > GAIN_TOLERANCE:
        raise SimulationError(f"the DC transfer's slope at balance ({slope:.4f}) differs from the AC gain "
                              f"({gain:.4f}) by more than {GAIN_TOLERANCE:.0%}")

    # NOISE
    noise = read_wrdata(run.folder / "noise.txt", ["onoise_spectrum"])
    density = log_interpolate(noise.time, noise["onoise_spectrum"], DENSITY_FREQUENCY) / gain

    return PreampFigures(gain=gain, poles=poles, fit_error=error, transfer_input=transfer_input,
                         transfer_output=transfer_output, noise=printed["output_noise_v"] / gain,
                         noise_density=density, tap=printed["tap_v"], bandwidth=bandwidth(frequency, response),
                         frequency=frequency, response=response)
