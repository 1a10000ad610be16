.subckt calgray_array vin vrefp vrefn clk pd vdd vss

* BIAS AND CLOCK
xbias pd vrefp vbn vdd vss bias
xclock clk pd clk_buf clk_late vdd vss clock_driver

* COMPARATOR ARRAY
xarray vin vrefp vrefn clk_buf vbn
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ vdd vss comparator_array

* DECODER LOAD
* Capacitors stand in for the line decoder, ROM and output register. Each
* holds the charge that its line drew over a 1.8 V step with 50 ps edges, in a
* scratch transient at tt_27C_1v80 of line_decoder, gray_rom and five
* tspc_flop with t1 to t15 high and t17 to t31 low. t16 drew 40.3 fC rising
* and 39.9 fC falling, 10 fF of it the decoder's t wire, and t31, which drives
* two line_driver inputs, 31.8 fC. clk_buf drew 369 fC falling and clk_late
* 318 fC.
Cdecoder_t1 t1 vss 22f
Cdecoder_t2 t2 vss 22f
Cdecoder_t3 t3 vss 22f
Cdecoder_t4 t4 vss 22f
Cdecoder_t5 t5 vss 22f
Cdecoder_t6 t6 vss 22f
Cdecoder_t7 t7 vss 22f
Cdecoder_t8 t8 vss 22f
Cdecoder_t9 t9 vss 22f
Cdecoder_t10 t10 vss 22f
Cdecoder_t11 t11 vss 22f
Cdecoder_t12 t12 vss 22f
Cdecoder_t13 t13 vss 22f
Cdecoder_t14 t14 vss 22f
Cdecoder_t15 t15 vss 22f
Cdecoder_t16 t16 vss 22f
Cdecoder_t17 t17 vss 22f
Cdecoder_t18 t18 vss 22f
Cdecoder_t19 t19 vss 22f
Cdecoder_t20 t20 vss 22f
Cdecoder_t21 t21 vss 22f
Cdecoder_t22 t22 vss 22f
Cdecoder_t23 t23 vss 22f
Cdecoder_t24 t24 vss 22f
Cdecoder_t25 t25 vss 22f
Cdecoder_t26 t26 vss 22f
Cdecoder_t27 t27 vss 22f
Cdecoder_t28 t28 vss 22f
Cdecoder_t29 t29 vss 22f
Cdecoder_t30 t30 vss 22f
Cdecoder_t31 t31 vss 18f
Cdecoder_clk_buf clk_buf vss 205f
Cdecoder_clk_late clk_late vss 177f

* WIRE LOADS
Cwire_clk_buf clk_buf vss 200f
Cwire_clk_late clk_late vss 120f
.ends calgray_array
