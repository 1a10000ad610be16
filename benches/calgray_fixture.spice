* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vrefp_source vrefp_source 0 1.6
Rrefp_source vrefp_source vrefp 2
Vrefn_source vrefn_source 0 1.0
Rrefn_source vrefn_source vrefn 2

* CLOCK AND POWER-DOWN
* clk starts high (reset) and falls at clk_delay + n*period, 50 ps edges
Vclk clk_source 0 pulse({vdd} 0 {clk_delay} 50p 50p {period/2-50p} {period})
Rclk clk_source clk 50
Vpd pd_source 0 pwl(0 {pd_level} 1n {pd_level})
Rpd pd_source pd 1k

* CONVERTER
Rin vin_source vin 50
xdut vin vrefp vrefn clk pd q4 q3 q2 q1 q0 vdd 0 calgray
Cload_q4 q4 0 10f
Cload_q3 q3 0 10f
Cload_q2 q2 0 10f
Cload_q1 q1 0 10f
Cload_q0 q0 0 10f
