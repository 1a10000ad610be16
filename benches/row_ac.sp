* Calgray comparator row: preamp gain and bandwidth of its four slices, loaded by their latches in reset
.include ../spice/slice.spice
.include ../spice/comparator_row.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/tap_segment.spice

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
Vin vin_source 0 dc 1.28125 ac 1
Rin vin_source vin 50

* LADDER BELOW AND ABOVE
* The row sits at taps 13 to 16, as row 4 of the converter does, with the
* rest of the ladder between it and the reference pins.
xbelow1 vrefn below1 tap_segment
xbelow2 below1 below2 tap_segment
xbelow3 below2 below3 tap_segment
xbelow4 below3 below4 tap_segment
xbelow5 below4 below5 tap_segment
xbelow6 below5 below6 tap_segment
xbelow7 below6 below7 tap_segment
xbelow8 below7 below8 tap_segment
xbelow9 below8 below9 tap_segment
xbelow10 below9 below10 tap_segment
xbelow11 below10 below11 tap_segment
xbelow12 below11 tap12 tap_segment
xabove1 tap16 above1 tap_segment
xabove2 above1 above2 tap_segment
xabove3 above2 above3 tap_segment
xabove4 above3 above4 tap_segment
xabove5 above4 above5 tap_segment
xabove6 above5 above6 tap_segment
xabove7 above6 above7 tap_segment
xabove8 above7 above8 tap_segment
xabove9 above8 above9 tap_segment
xabove10 above9 above10 tap_segment
xabove11 above10 above11 tap_segment
xabove12 above11 above12 tap_segment
xabove13 above12 above13 tap_segment
xabove14 above13 above14 tap_segment
xabove15 above14 above15 tap_segment
xabove16 above15 vrefp tap_segment

* ROW
xrow vin tap12 tap16 clk vbn t1 t2 t3 t4 vdd 0 comparator_row
Cload_t1 t1 0 22f
Cload_t2 t2 0 22f
Cload_t3 t3 0 22f
Cload_t4 t4 0 22f

* Sparse, as in preamp_ac, so that the two benches' AC figures compare.
.option sparse

.control
set num_threads=1
let slices_measured = 0
let gain_worst = 1e9
let bandwidth_worst = 1e12
let gain_slice = 0
let bandwidth_slice = 0
let slice1_v = 0
let slice2_v = 0
let slice3_v = 0
let slice4_v = 0

* TAP VOLTAGES
* The reference resistors carry the ladder current, so the taps sit off
* their ideal values and vin is set from the solved tap nodes.
op
let const.slice1_v = v(xrow.tap1)
let const.slice2_v = v(xrow.tap2)
let const.slice3_v = v(xrow.tap3)
let const.slice4_v = v(tap16)
destroy all

* SLICES 1 TO 4
foreach slice 1 2 3 4
  if $slice = 1
    set outp = xrow.xslice1.outp
    set outn = xrow.xslice1.outn
  end
  if $slice = 2
    set outp = xrow.xslice2.outp
    set outn = xrow.xslice2.outn
  end
  if $slice = 3
    set outp = xrow.xslice3.outp
    set outn = xrow.xslice3.outn
  end
  if $slice = 4
    set outp = xrow.xslice4.outp
    set outn = xrow.xslice4.outn
  end
  let vin_dc = slice{$slice}_v
  alter vin dc = $&vin_dc
  op
  let input_v = v(vin)
  let balance_mv = (v($outp) - v($outn))*1e3
  echo "slice$slice: vin $&input_v V, output imbalance $&balance_mv mV"

  ac dec 40 1meg 20g
  let gain = mag((v($outp) - v($outn))/v(vin))
  let gain_low = gain[0]
  let gain_db = db(gain)
  let corner_db = db(gain_low) - 3
  let bandwidth_hz = -1
  meas ac bandwidth_hz when gain_db=corner_db fall=1
  if bandwidth_hz le 0
    echo "slice$slice: the gain never falls 3 dB below its low-frequency value"
  else
    let bandwidth_mhz = bandwidth_hz/1e6
    echo "gain_slice$slice = $&gain_low"
    echo "bandwidth_slice{$slice}_mhz = $&bandwidth_mhz"
    let const.slices_measured = const.slices_measured + 1
    if gain_low lt gain_worst
      let const.gain_worst = gain_low
      let const.gain_slice = $slice
    end
    if bandwidth_mhz lt bandwidth_worst
      let const.bandwidth_worst = bandwidth_mhz
      let const.bandwidth_slice = $slice
    end
  end
  destroy all
end

* WORST SLICE
if slices_measured = 4
  let gain_min = gain_worst
  let bandwidth_min_mhz = bandwidth_worst
  echo "gain_min = $&gain_min"
  echo "gain_min_slice = $&gain_slice"
  echo "bandwidth_min_mhz = $&bandwidth_min_mhz"
  echo "bandwidth_min_slice = $&bandwidth_slice"
end
.endc
.end
