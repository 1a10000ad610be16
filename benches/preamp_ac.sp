* Calgray preamplifier gain and bandwidth at taps 1, 16 and 31, loaded by its latch in reset
.include ../spice/slice.spice
.include ../spice/comparator_row.spice

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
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
Vclk clk_source 0 {vdd}
Rclk clk_source clk 50

* INPUT
Vin vin_source 0 dc 1.01875 ac 1
Rin vin_source vin 50

* LADDER AND ROWS
* The whole ladder is present, so tap 16 sees the ladder's own source
* impedance, and vin carries every slice's input capacitance.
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
* The preamp's load resistor on its own, fed by a test current, so its noise
* can be held against 4kTR.
Iresistor 0 resistor_node dc 1u ac 1
xresistor resistor_node 0 0 sky130_fd_pr__res_high_po W=0.69 L=12.5 mult=1 m=1

* KLU gives wrong .noise results, so the sparse solver is used throughout.
.option sparse

.control
set num_threads=1
let taps_measured = 0
let gain_worst = 1e9
let bandwidth_worst = 1e12
let gain_tap = 0
let bandwidth_tap = 0
let tap1_v = 0
let tap16_v = 0
let tap31_v = 0
let output_uv = 0
let resistor_ohm = 0
let thermal_density = 0

* TAP VOLTAGES
* The 2 ohm reference resistors carry the ladder current, so the taps sit off
* their ideal values and vin is set from the solved tap nodes.
op
let const.tap1_v = v(xrow1.tap1)
let const.tap16_v = v(tap16)
let const.tap31_v = v(xrow8.tap3)
destroy all

* TAPS 1, 16 AND 31
foreach tap 1 16 31
  if $tap = 1
    set outp = xrow1.xslice1.outp
    set outn = xrow1.xslice1.outn
    set tap_node = xrow1.tap1
  end
  if $tap = 16
    set outp = xrow4.xslice4.outp
    set outn = xrow4.xslice4.outn
    set tap_node = tap16
  end
  if $tap = 31
    set outp = xrow8.xslice3.outp
    set outn = xrow8.xslice3.outn
    set tap_node = xrow8.tap3
  end

  let vin_dc = tap{$tap}_v
  alter vin dc = $&vin_dc
  op
  let tap_v = v($tap_node)
  let input_v = v(vin)
  let balance_mv = (v($outp) - v($outn))*1e3
  echo "tap$tap: tap node $&tap_v V, vin $&input_v V, output imbalance $&balance_mv mV"

  ac dec 40 1meg 20g
  let gain = mag((v($outp) - v($outn))/v(vin))
  let gain_low = gain[0]
  let gain_db = db(gain)
  let corner_db = db(gain_low) - 3
  let bandwidth_hz = -1
  meas ac bandwidth_hz when gain_db=corner_db fall=1
  if bandwidth_hz le 0
    echo "tap$tap: the gain never falls 3 dB below its low-frequency value"
  else
    let bandwidth_mhz = bandwidth_hz/1e6
    echo "gain_tap$tap = $&gain_low"
    echo "bandwidth_tap{$tap}_mhz = $&bandwidth_mhz"
    let const.taps_measured = const.taps_measured + 1
    if gain_low lt gain_worst
      let const.gain_worst = gain_low
      let const.gain_tap = $tap
    end
    if bandwidth_mhz lt bandwidth_worst
      let const.bandwidth_worst = bandwidth_mhz
      let const.bandwidth_tap = $tap
    end
  end
  destroy all
end

* WORST TAP
if taps_measured = 3
  let gain_min = gain_worst
  let bandwidth_mhz = bandwidth_worst
  echo "gain_min = $&gain_min"
  echo "gain_tap = $&gain_tap"
  echo "bandwidth_mhz = $&bandwidth_mhz"
  echo "bandwidth_tap = $&bandwidth_tap"
end

* NOISE AT TAP 1
* With the latch held in reset this is the preamp's own noise, an estimate
* only, since ngspice has no noise analysis of a clocked circuit. noise_uv is
* the output noise from 1 MHz to 20 GHz over the low-frequency gain, and
* noise_density_nv is the input-referred density at 10 MHz.
alter vin dc = $&tap1_v
noise v(xrow1.xslice1.outp, xrow1.xslice1.outn) vin dec 20 1meg 20g 1
let const.output_uv = onoise_total*1e6
setplot previous
let noise_gain = onoise_spectrum[0]/inoise_spectrum[0]
let noise_uv = output_uv/noise_gain
echo "noise_uv = $&noise_uv"
if abs(frequency[20]/10e6 - 1) lt 1e-3
  let noise_density_nv = inoise_spectrum[20]*1e9
  echo "noise_density_nv = $&noise_density_nv"
end
destroy all

* LONE RESISTOR AGAINST 4kTR
op
let const.resistor_ohm = v(resistor_node)/1e-6
let const.thermal_density = sqrt(4*1.380649e-23*(@rin[temp] + 273.15)*const.resistor_ohm)
noise v(resistor_node) iresistor dec 10 1meg 10meg 1
setplot previous
let resistor_noise_ratio = onoise_spectrum[0]/thermal_density
echo "resistor_ohm = $&resistor_ohm"
echo "resistor_noise_ratio = $&resistor_noise_ratio"
.endc
.end
