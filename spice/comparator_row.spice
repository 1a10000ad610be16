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
.ends comparator_row
