* Calgray slice, latch reset and undecided levels against the output inverters' threshold
.include ../spice/slice.spice

* SLICE
Vvin vin_source 0 1.3
Rvin vin_source vin 50
Vtap tap_source 0 1.3
Rtap tap_source tap 10
Vclk clk_source 0 {vdd}
Rclk clk_source clk 50
Vpd pd 0 0
xbias pd vbn vdd 0 bias
xslice vin tap clk vbn t vdd 0 slice
Vdd vdd 0 {vdd}

* OUTPUT INVERTERS ALONE
* The same cell on its own supply, inputs forced, t loaded as in the decoder
Vinv_dd inv_vdd 0 {vdd}
Vlatp forced_p 0 0.5
Vlatn forced_n 0 0.5
xinv forced_p forced_n t_alone inv_vdd 0 output_inverters
Ct_alone t_alone 0 25f

.csparam half_vdd={vdd/2}
.csparam full_vdd={vdd}

.control
set num_threads=1

* RESET LEVEL
op
let reset_v = (v(xslice.latp) + v(xslice.latn))/2
echo "reset_v = $&reset_v"
set reset_level = "$&reset_v"

* UNDECIDED LEVEL
* clk low with a balanced input: the DC solution is the latch's metastable
* point, which a transient cannot hold because the two sides are not loaded
* exactly alike.
alter vclk dc = 0
op
let undecided_v = (v(xslice.latp) + v(xslice.latn))/2
let undecided_split_mv = abs(v(xslice.latp) - v(xslice.latn))*1e3
let t_undecided_v = v(t)
echo "undecided_v = $&undecided_v"
echo "undecided_split_mv = $&undecided_split_mv"
echo "t_undecided_v = $&t_undecided_v"
set undecided_level = "$&undecided_v"
set undecided_split = "$&undecided_split_mv"

* CURRENT AT THE RESET LEVEL
alter vlatp dc = $reset_level
alter vlatn dc = $reset_level
op
let current_ua = -i(vinv_dd)*1e6
echo "current_ua = $&current_ua"

* THRESHOLD
* latn swept with latp at the reset level, read where t falls through half vdd
dc vlatn 0 $&full_vdd 1m
meas dc threshold_v when v(t_alone)=half_vdd fall=1
let margin_reset_v = threshold_v - $reset_level
let margin_undecided_v = threshold_v - $undecided_level
echo "margin_reset_v = $&margin_reset_v"
* A DC solution that has fallen to one side is no undecided level, so the
* margin against it is left unprinted and its row fails.
if $undecided_split < 1
  echo "margin_undecided_v = $&margin_undecided_v"
else
  echo "the balanced latch settled to one side, so its undecided level is unknown"
end
.endc
.end
