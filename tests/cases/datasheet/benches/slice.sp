* one slice alone
.subckt unused a b
xrow a b row
.ends
xleaf vin clk t vdd 0 leaf
.end
