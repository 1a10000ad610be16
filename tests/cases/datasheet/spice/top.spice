.subckt top vin clk q vdd vss
xrow vin clk q vdd vss
+ row
.ends
