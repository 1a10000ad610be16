.subckt calgray vin vrefp vrefn clk pd q4 q3 q2 q1 q0 vdd vss

* BIAS AND CLOCK
xbias pd vrefp vbn vdd vss bias
xclock clk pd clk_buf clk_late vdd vss clock_driver

* COMPARATOR ROWS
xrow1 vin vrefn tap4 clk_buf vbn t1 t2 t3 t4 vdd vss comparator_row
xrow2 vin tap4 tap8 clk_buf vbn t5 t6 t7 t8 vdd vss comparator_row
xrow3 vin tap8 tap12 clk_buf vbn t9 t10 t11 t12 vdd vss comparator_row
xrow4 vin tap12 tap16 clk_buf vbn t13 t14 t15 t16 vdd vss comparator_row
xrow5 vin tap16 tap20 clk_buf vbn t17 t18 t19 t20 vdd vss comparator_row
xrow6 vin tap20 tap24 clk_buf vbn t21 t22 t23 t24 vdd vss comparator_row
xrow7 vin tap24 tap28 clk_buf vbn t25 t26 t27 t28 vdd vss comparator_row
xrow8 vin tap28 vrefp clk_buf vbn t29 t30 t31 t32 vdd vss comparator_row

* Slice 32 is the edge dummy at vrefp, so its t is loaded and unused.
Ct32_dummy t32 vss 25f

* THERMOMETER TO GRAY
xdecoder t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ clk_buf clk_late
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31
+ vdd vss line_decoder
xrom wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31
+ clk_late g4 g3 g2 g1 g0 vdd vss gray_rom

* OUTPUT REGISTER
xq4 g4 clk_buf pd q4 vdd vss tspc_flop
xq3 g3 clk_buf pd q3 vdd vss tspc_flop
xq2 g2 clk_buf pd q2 vdd vss tspc_flop
xq1 g1 clk_buf pd q1 vdd vss tspc_flop
xq0 g0 clk_buf pd q0 vdd vss tspc_flop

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
Cwire_clk_buf clk_buf vss 200f
Cwire_clk_late clk_late vss 120f
Cwire_vbn vbn vss 100f
.ends calgray
