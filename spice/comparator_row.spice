.subckt comparator_row vin low high clk vbn t1 t2 t3 t4 vdd vss

* LADDER
xsegment1 low tap1 tap_segment
xsegment2 tap1 tap2 tap_segment
xsegment3 tap2 tap3 tap_segment
xsegment4 tap3 high tap_segment

* SLICES
xslice1 vin tap1 clk vbn t1 vdd vss slice
xslice2 vin tap2 clk vbn t2 vdd vss slice
xslice3 vin tap3 clk vbn t3 vdd vss slice
xslice4 vin high clk vbn t4 vdd vss slice

* WIRE LOADS
* Each tap runs about 40 um from the ladder to its preamp, and the clock and
* vin lines cross four slice pitches.
Cwire_tap1 tap1 vss 4f
Cwire_tap2 tap2 vss 4f
Cwire_tap3 tap3 vss 4f
Cwire_high high vss 4f
Cwire_clk clk vss 20f
Cwire_vin vin vss 15f
.ends comparator_row
