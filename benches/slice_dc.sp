* Calgray output inverters against a balanced latch at every common mode, and the split that makes t fall
.include ../spice/slice.spice

* SLICE
* clk high, so the latch sits in reset
Vvin vin_source 0 1.3
Rvin vin_source vin 50
Vtap tap_source 0 1.3
Rtap tap_source tap 10
Vclk clk_source 0 {vdd}
Rclk clk_source clk 50
Vpd pd 0 0
Vref ref_source 0 1.6
Rref ref_source ref 2
xbias pd ref vbn vdd 0 bias
xslice vin tap clk vbn t vdd 0 slice
Vdd vdd 0 {vdd}

* OUTPUT INVERTERS ALONE
* The same cell on its own supply with both latch nodes forced, t loaded as
* by the line decoder and its wire
Vinv_dd inv_vdd 0 {vdd}
Vlatp forced_p 0 {vdd}
Vlatn forced_n 0 {vdd}
xinv forced_p forced_n t_alone inv_vdd 0 output_inverters
Ct_alone t_alone 0 30f

.csparam half_vdd={vdd/2}
.csparam full_vdd={vdd}

.control
set num_threads=1

* BALANCED LATCH
* Both nodes at one level, from vdd down to 0 V in 10 mV steps. Each
* detector's current is the current its own latch node supplies.
let level = full_vdd
let t_lowest = full_vdd
let current_highest = 0
let supply_highest = 0
while level > -0.005
  alter vlatp dc = $&level
  alter vlatn dc = $&level
  op
  let t_here = v(t_alone)
  let current_n = abs(i(vlatn))
  let current_p = abs(i(vlatp))
  let supply_here = abs(i(vinv_dd))
  if t_here < t_lowest
    let const.t_lowest = t_here
  end
  if current_n > current_highest
    let const.current_highest = current_n
  end
  if current_p > current_highest
    let const.current_highest = current_p
  end
  if supply_here > supply_highest
    let const.supply_highest = supply_here
  end
  destroy all
  let const.level = level - 0.01
end
destroy all
let t_balanced_ratio = t_lowest/full_vdd
let detector_current_ua = current_highest*1e6
let supply_current_ua = supply_highest*1e6
echo "t_balanced_ratio = $&t_balanced_ratio"
echo "detector_current_ua = $&detector_current_ua"
echo "supply_current_ua = $&supply_current_ua"

* SPLIT THAT MAKES T FALL
* latn held at each level from vdd down to 0.05 V in 50 mV steps while latp
* is swept up from 0 V to it. The split is read where t crosses half vdd.
* Levels at which t never falls are counted, since they cannot read low.
let level = full_vdd
let split_lowest = full_vdd
let levels_falling = 0
let levels_holding = 0
let split_decided = -1
while level > 0.045
  alter vlatn dc = $&level
  dc vlatp 0 $&level 2m
  if vecmin(v(t_alone)) < half_vdd
    * t low over the whole sweep falls with no split at all
    let split = 0
    if vecmax(v(t_alone)) > half_vdd
      meas dc crossing when v(t_alone)=half_vdd cross=last
      let split = level - crossing
    end
    if split < split_lowest
      let const.split_lowest = split
    end
    let const.levels_falling = levels_falling + 1
    if level = full_vdd
      let const.split_decided = split
    end
  else
    let const.levels_holding = levels_holding + 1
  end
  destroy all
  let const.level = level - 0.05
end
echo "levels_falling = $&levels_falling"
echo "levels_holding = $&levels_holding"

* A detector that cannot pull t down from a decided latch is broken, so the
* split rows are left unprinted and fail.
if split_decided > 0
  echo "split_decided_v = $&split_decided"
  echo "split_to_fall_v = $&split_lowest"
else
  echo "t does not fall with latn at vdd and latp at 0 V"
end
* RESET LEVEL
op
let reset_v = (v(xslice.latp) + v(xslice.latn))/2
let reset_split_mv = abs(v(xslice.latp) - v(xslice.latn))*1e3
echo "reset_v = $&reset_v"
echo "reset_split_mv = $&reset_split_mv"
.endc
.end
