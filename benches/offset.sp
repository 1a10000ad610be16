* Calgray comparator offset, trip points of the slices at taps 1 and 31 bisected under mismatch
.include ../spice/slice.spice
.include ../spice/comparator_row.spice

.param lsb={0.6/32}
.param clk_fall=200p t_stop=1.25n
.csparam lsb={lsb}
.csparam t_stop={t_stop}

* SUPPLY
Vdd vdd 0 {vdd}

* ROW 1, TAPS 1 TO 4
* The row ends are held at their ideal tap voltages, so the row's own ladder
* segments set the tap of slice 1.
Vlow1 low1_source 0 1.0
Rlow1 low1_source low1 0.1
Vhigh1 high1_source 0 {1.0 + 4*lsb}
Rhigh1 high1_source high1 0.1
Vpd1 pd1_source 0 0
Rpd1 pd1_source pd1 1k
Vref1 ref1_source 0 1.6
Rref1 ref1_source ref1 2
xbias1 pd1 ref1 vbn1 vdd 0 bias
Vclk1 clk1_source 0 pulse({vdd} 0 {clk_fall} 50p 50p 1n 2.5n)
Rclk1 clk1_source clk1 50
Vin1_base vin1_base 0 {1.0 + lsb}
Vin1_step vin1_source vin1_base 0
Rin1 vin1_source vin1 50
xrow1 vin1 low1 high1 clk1 vbn1 t1 t2 t3 t4 vdd 0 comparator_row
Cwire_vbn1 vbn1 0 100f
Ct1 t1 0 25f
Ct2 t2 0 25f
Ct3 t3 0 25f
Ct4 t4 0 25f

* ROW 8, TAPS 29 TO 32
Vlow8 low8_source 0 {1.0 + 28*lsb}
Rlow8 low8_source low8 0.1
Vhigh8 high8_source 0 1.6
Rhigh8 high8_source high8 0.1
Vpd8 pd8_source 0 0
Rpd8 pd8_source pd8 1k
Vref8 ref8_source 0 1.6
Rref8 ref8_source ref8 2
xbias8 pd8 ref8 vbn8 vdd 0 bias
Vclk8 clk8_source 0 pulse({vdd} 0 {clk_fall} 50p 50p 1n 2.5n)
Rclk8 clk8_source clk8 50
Vin8_base vin8_base 0 {1.0 + 31*lsb}
Vin8_step vin8_source vin8_base 0
Rin8 vin8_source vin8 50
xrow8 vin8 low8 high8 clk8 vbn8 t29 t30 t31 t32 vdd 0 comparator_row
Cwire_vbn8 vbn8 0 100f
Ct29 t29 0 25f
Ct30 t30 0 25f
Ct31 t31 0 25f
Ct32 t32 0 25f

.options klu
.control
set num_threads=1
save v(xrow1.tap1) v(xrow1.xslice1.outp) v(xrow1.xslice1.outn)
+ v(xrow1.xslice1.latp) v(xrow1.xslice1.latn)
+ v(xrow8.tap3) v(xrow8.xslice3.outp) v(xrow8.xslice3.outn)
+ v(xrow8.xslice3.latp) v(xrow8.xslice3.latn)

* BRACKET
* Four LSB either side of each tap. The latch's own offset, seen through the
* preamp, reaches well past one LSB in some samples.
let low1 = -4*lsb
let high1 = 4*lsb
let low31 = -4*lsb
let high31 = 4*lsb
let bracket1 = 1
let bracket31 = 1
let tap1_v = 0
let tap31_v = 0
let latch_input1 = 0
let latch_input31 = 0
let step = 0

* BISECTION
* Both slices are searched in the same transients. Twelve halvings of the
* eight-LSB bracket leave it 37 uV wide.
while step < 14
  if step = 0
    let try1 = low1
    let try31 = low31
  else
    if step = 1
      let try1 = high1
      let try31 = high31
    else
      let try1 = (low1 + high1)/2
      let try31 = (low31 + high31)/2
    end
  end
  alter vin1_step dc = $&try1
  alter vin8_step dc = $&try31
  tran 5p $&t_stop

  * The latch has resolved by the end of the run, and latp above latn means
  * vin was above the trip point.
  let last = length(time) - 1
  let split1 = v(xrow1.xslice1.latp)[last] - v(xrow1.xslice1.latn)[last]
  let split31 = v(xrow8.xslice3.latp)[last] - v(xrow8.xslice3.latn)[last]
  let const.tap1_v = v(xrow1.tap1)[0]
  let const.tap31_v = v(xrow8.tap3)[0]
  let const.latch_input1 = v(xrow1.xslice1.outp)[0] - v(xrow1.xslice1.outn)[0]
  let const.latch_input31 = v(xrow8.xslice3.outp)[0] - v(xrow8.xslice3.outn)[0]

  if step = 0
    if split1 gt 0
      let const.bracket1 = 0
    end
    if split31 gt 0
      let const.bracket31 = 0
    end
  end
  if step = 1
    if split1 lt 0
      let const.bracket1 = 0
    end
    if split31 lt 0
      let const.bracket31 = 0
    end
  end
  if step > 1
    if split1 gt 0
      let const.high1 = try1
    else
      let const.low1 = try1
    end
    if split31 gt 0
      let const.high31 = try31
    else
      let const.low31 = try31
    end
  end
  destroy all
  let step = step + 1
end

* OFFSETS
* The trip point is taken against the slice's own tap node, which the
* ladder segments' mismatch moves off the ideal value. The preamp output
* difference at the last step is the latch's own offset at its input.
if bracket1 = 1
  let trip1 = 1.0 + lsb + (low1 + high1)/2
  let offset_mv = (trip1 - tap1_v)*1e3
  let resolution1_mv = (high1 - low1)*1e3
  echo "trip_tap1_v = $&trip1"
  echo "resolution_tap1_mv = $&resolution1_mv"
  let latch_input_tap1_mv = latch_input1*1e3
  echo "offset_mv = $&offset_mv"
  echo "latch_input_tap1_mv = $&latch_input_tap1_mv"
else
  echo "both bracket ends at tap 1 decided alike, so its trip point is outside the bracket"
end
if bracket31 = 1
  let trip31 = 1.0 + 31*lsb + (low31 + high31)/2
  let offset_tap31_mv = (trip31 - tap31_v)*1e3
  let resolution31_mv = (high31 - low31)*1e3
  echo "trip_tap31_v = $&trip31"
  echo "resolution_tap31_mv = $&resolution31_mv"
  let latch_input_tap31_mv = latch_input31*1e3
  echo "offset_tap31_mv = $&offset_tap31_mv"
  echo "latch_input_tap31_mv = $&latch_input_tap31_mv"
else
  echo "both bracket ends at tap 31 decided alike, so its trip point is outside the bracket"
end
.endc
.end
