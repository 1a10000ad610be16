* Calgray ramp at 400 MS/s, four samples a code
.param period=2.5n
.include ramp_common.spice
.end
