* Calgray near-Nyquist sine at 400 MS/s
.include ../spice/slice.spice
.include ../spice/comparator_row.spice
.include ../spice/comparator_array.spice
.include ../spice/line_decoder.spice
.include ../spice/gray_rom.spice
.include ../spice/calgray.spice
.include calgray_fixture.spice

.param period=2.5n clk_delay=1n pd_level=0
.param warmup=3 samples=128 cycles=61

* INPUT SINE
* 61 cycles in 128 samples, 0.29 V amplitude about mid-scale
.param t_first={clk_delay+25p+warmup*period}
.param t_stop={t_first+(samples+1)*period}
.param f_in={cycles/(samples*period)}
Vin vin_source 0 sin(1.3 0.29 {f_in} 0)

.csparam period={period}
.csparam t_first={t_first}
.csparam t_stop={t_stop}
.csparam samples={samples}
.csparam cycles={cycles}

.options klu
.control
set num_threads=1
save v(vin) v(vrefp) v(vrefn) v(q4) v(q3) v(q2) v(q1) v(q0) v(clk)
+ v(vdd) v(vrefp_source) v(vrefn_source)
+ vdd#branch vrefp_source#branch vrefn_source#branch
tran 10p $&t_stop 0 50p
wrdata codes.txt v(vin) v(vrefp) v(vrefn) v(q4) v(q3) v(q2) v(q1) v(q0) v(clk)
echo "period $&period" > timing.txt
echo "t_first $&t_first" >> timing.txt
echo "samples $&samples" >> timing.txt
echo "cycles $&cycles" >> timing.txt

* POWER
* supply plus the net power of both references, over the sampled cycles
let power = -v(vdd)*vdd#branch - v(vrefp_source)*vrefp_source#branch
+ - v(vrefn_source)*vrefn_source#branch
let t_from = t_first
let t_to = t_first + samples*period
meas tran power_average avg power from=$&t_from to=$&t_to
let power_mw = power_average*1e3
echo "power_mw = $&power_mw"
.endc
.end
