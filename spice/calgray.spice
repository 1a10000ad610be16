.subckt calgray vin vrefp vrefn clk pd q4 q3 q2 q1 q0 vdd vss

* BIAS AND CLOCK
xbias pd vrefp vbn vdd vss bias
xclock clk pd clk_buf clk_late vdd vss clock_driver

* COMPARATOR ARRAY
xarray vin vrefp vrefn clk_buf vbn
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ vdd vss comparator_array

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

* WIRE LOADS
Cwire_clk_buf clk_buf vss 200f
Cwire_clk_late clk_late vss 120f
.ends calgray
