* Calgray ladder taps under a near-Nyquist sine at 400 MS/s
.include ../spice/slice.spice
.include ../spice/comparator_row.spice
.include ../spice/comparator_array.spice
.include ../spice/line_decoder.spice
.include ../spice/gray_rom.spice
.include ../spice/calgray.spice
.include calgray_fixture.spice

.param period=2.5n clk_delay=1n pd_level=0
.param held=4 settle=1 edges=32 cycles=61 samples=128

* INPUT
* vin rests at mid-scale for the held edges, then the sine of the sine bench
* starts half a period before the next edge.
.param t_sine={clk_delay+(held-0.5)*period}
.param t_stop={clk_delay+(held+settle+edges)*period}
.param f_in={cycles/(samples*period)}
Vin vin_source 0 sin(1.3 0.29 {f_in} {t_sine})

.csparam period={period}
.csparam t_sine={t_sine}
.csparam t_stop={t_stop}
.csparam held={held}
.csparam settle={settle}
.csparam edges={edges}
.options klu

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vin) v(vrefp) v(vrefn) v(clk) v(xdut.clk_buf)
+ v(xdut.xarray.xrow1.tap1) v(xdut.xarray.xrow1.tap2) v(xdut.xarray.xrow1.tap3) v(xdut.xarray.tap4)
+ v(xdut.xarray.xrow2.tap1) v(xdut.xarray.xrow2.tap2) v(xdut.xarray.xrow2.tap3) v(xdut.xarray.tap8)
+ v(xdut.xarray.xrow3.tap1) v(xdut.xarray.xrow3.tap2) v(xdut.xarray.xrow3.tap3) v(xdut.xarray.tap12)
+ v(xdut.xarray.xrow4.tap1) v(xdut.xarray.xrow4.tap2) v(xdut.xarray.xrow4.tap3) v(xdut.xarray.tap16)
+ v(xdut.xarray.xrow5.tap1) v(xdut.xarray.xrow5.tap2) v(xdut.xarray.xrow5.tap3) v(xdut.xarray.tap20)
+ v(xdut.xarray.xrow6.tap1) v(xdut.xarray.xrow6.tap2) v(xdut.xarray.xrow6.tap3) v(xdut.xarray.tap24)
+ v(xdut.xarray.xrow7.tap1) v(xdut.xarray.xrow7.tap2) v(xdut.xarray.xrow7.tap3) v(xdut.xarray.tap28)
+ v(xdut.xarray.xrow8.tap1) v(xdut.xarray.xrow8.tap2) v(xdut.xarray.xrow8.tap3) i(vrefp_source) i(vrefn_source)
tran 10p $&t_stop 0 50p
wrdata ladder.txt v(vin) v(vrefp) v(vrefn) v(clk) v(xdut.clk_buf)
+ v(xdut.xarray.xrow1.tap1) v(xdut.xarray.xrow1.tap2) v(xdut.xarray.xrow1.tap3) v(xdut.xarray.tap4)
+ v(xdut.xarray.xrow2.tap1) v(xdut.xarray.xrow2.tap2) v(xdut.xarray.xrow2.tap3) v(xdut.xarray.tap8)
+ v(xdut.xarray.xrow3.tap1) v(xdut.xarray.xrow3.tap2) v(xdut.xarray.xrow3.tap3) v(xdut.xarray.tap12)
+ v(xdut.xarray.xrow4.tap1) v(xdut.xarray.xrow4.tap2) v(xdut.xarray.xrow4.tap3) v(xdut.xarray.tap16)
+ v(xdut.xarray.xrow5.tap1) v(xdut.xarray.xrow5.tap2) v(xdut.xarray.xrow5.tap3) v(xdut.xarray.tap20)
+ v(xdut.xarray.xrow6.tap1) v(xdut.xarray.xrow6.tap2) v(xdut.xarray.xrow6.tap3) v(xdut.xarray.tap24)
+ v(xdut.xarray.xrow7.tap1) v(xdut.xarray.xrow7.tap2) v(xdut.xarray.xrow7.tap3) v(xdut.xarray.tap28)
+ v(xdut.xarray.xrow8.tap1) v(xdut.xarray.xrow8.tap2) v(xdut.xarray.xrow8.tap3)
echo "period $&period" > timing.txt
echo "t_sine $&t_sine" >> timing.txt
echo "held $&held" >> timing.txt
echo "settle $&settle" >> timing.txt
echo "edges $&edges" >> timing.txt

* REFERENCE PINS
* Point 0 is the operating point, with vin held at mid-scale and clk high.
let vrefp_pin = v(vrefp)[0]
let vrefn_pin = v(vrefn)[0]
let vrefp_current = -i(vrefp_source)[0]
let vrefn_current = i(vrefn_source)[0]
echo "vrefp $&vrefp_pin" > reference.txt
echo "vrefn $&vrefn_pin" >> reference.txt
echo "vrefp_current $&vrefp_current" >> reference.txt
echo "vrefn_current $&vrefn_current" >> reference.txt
.endc
.end
