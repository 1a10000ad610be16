* Calgray ramp at 500 MS/s, four samples a code
.param period=2n
.include ramp_common.spice
.end
