.subckt comparator_array vin vrefp vrefn clk vbn
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ vdd vss

* COMPARATOR ROWS
xrow1 vin vrefn tap4 clk vbn t1 t2 t3 t4 vdd vss comparator_row
xrow2 vin tap4 tap8 clk vbn t5 t6 t7 t8 vdd vss comparator_row
xrow3 vin tap8 tap12 clk vbn t9 t10 t11 t12 vdd vss comparator_row
xrow4 vin tap12 tap16 clk vbn t13 t14 t15 t16 vdd vss comparator_row
xrow5 vin tap16 tap20 clk vbn t17 t18 t19 t20 vdd vss comparator_row
xrow6 vin tap20 tap24 clk vbn t21 t22 t23 t24 vdd vss comparator_row
xrow7 vin tap24 tap28 clk vbn t25 t26 t27 t28 vdd vss comparator_row
xrow8 vin tap28 vrefp clk vbn t29 t30 t31 t32 vdd vss comparator_row

* Slice 32 is the edge dummy at vrefp, so its t is loaded and unused.
Ct32_dummy t32 vss 25f

* REFERENCE DECOUPLING
xcdec_vrefp0 vrefp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1
xcdec_vrefp1 vrefp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1
xcdec_vrefp2 vrefp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1
xcdec_vrefp3 vrefp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1
xcdec_vrefn0 vrefn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1
xcdec_vrefn1 vrefn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1
xcdec_vrefn2 vrefn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1
xcdec_vrefn3 vrefn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1

* WIRE LOADS
Cwire_vin vin vss 150f
Cwire_vbn vbn vss 100f
.ends comparator_array
