* Calgray slice, latch reset and undecided levels against the output inverters' threshold
.include ../spice/slice.spice

* SLICE
* Balanced input, reset until 3 ns, then regeneration with nothing to decide
Vvin vin_source 0 1.3
Rvin vin_source vin 50
Vtap tap_source 0 1.3
Rtap tap_source tap 10
Vclk clk_source 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
Rclk clk_source clk 50
Vpd pd 0 0
xbias pd vbn vdd 0 bias
xslice vin tap clk vbn t vdd 0 slice
Vdd vdd 0 {vdd}

* OUTPUT INVERTERS ALONE
* Same cell on its own supply, inputs forced, t loaded as in the decoder
Vinv_dd inv_vdd 0 {vdd}
Vlatp forced_p 0 0.5
Vlatn forced_n 0 0.5
xinv forced_p forced_n t_alone inv_vdd 0 output_inverters
Ct_alone t_alone 0 25f

.csparam half_vdd={vdd/2}
.csparam full_vdd={vdd}

.control
set num_threads=1
save v(xslice.latp) v(xslice.latn) v(t) v(t_alone) i(vinv_dd)

* LEVELS
tran 5p 6n
meas tran reset_p find v(xslice.latp) at=2.9n
meas tran reset_n find v(xslice.latn) at=2.9n
meas tran undecided_p find v(xslice.latp) at=5.9n
meas tran undecided_n find v(xslice.latn) at=5.9n
meas tran t_undecided find v(t) at=5.9n
let reset_v = (reset_p + reset_n)/2
let undecided_v = (undecided_p + undecided_n)/2
let undecided_split_mv = abs(undecided_p - undecided_n)*1e3
let const.highest = reset_v
if undecided_v > reset_v
  let const.highest = undecided_v
end
echo "reset_v = $&reset_v"
echo "undecided_v = $&undecided_v"
echo "undecided_split_mv = $&undecided_split_mv"
echo "t_undecided_v = $&t_undecided"

* CURRENT AT THE RESET LEVEL
alter vlatp dc = $&reset_v
alter vlatn dc = $&reset_v
op
let current_ua = -i(vinv_dd)*1e6
echo "current_ua = $&current_ua"

* THRESHOLD
* latn swept with latp at the reset level: where t falls through half vdd
dc vlatn 0 $&full_vdd 1m
meas dc threshold_v when v(t_alone)=half_vdd fall=1
let margin_v = threshold_v - const.highest
echo "margin_v = $&margin_v"
.endc
.end
