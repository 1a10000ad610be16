* ladder of the converter
.include ../spice/top.spice
xdut vin clk q vdd 0 top
.end
