include = "signoff/calgray.limits.toml"
name = "schematic"

[models]
no_liberty = "an analog converter"

[library]
cells = ["leaf"]
schematic = "build/{cell}.spice"

[[cell]]
name = "row"
schematic = ["spice/row.spice"]


[[bench]]
name = "ramp"
deck = "benches/ramp.sp"

[[bench]]
name = "ladder"
deck = "benches/ladder.sp"

[[bench]]
name = "slice"
deck = "benches/slice.sp"

[[bench]]
name = "search"
command = "python3 benches/search.py"
cell = ["row", "leaf"]

[[bench]]
name = "model"
command = "python3 benches/model.py"
cell = ["row"]

[[spec]]
name = "q_delay"
figure = "ramp.q_delay_max_ns"
max = 0.7
unit = "ns"
about = "latest change of q after clk rises"

[[spec]]
name = "slice_t"
figure = "slice.t_ratio"
min = 0.9
unit = "ratio"
about = "lowest t over vdd"

[[spec]]
name = "ladder_disturbance"
figure = "ladder.disturbance_lsb"
max = 0.25
unit = "LSB"
about = "peak tap disturbance"

[[spec]]
name = "dnl_high"
figure = "search.dnl_max_lsb"
max = 0.8
samples = 2
corners = ["tt_27C_1v80", "ss_m20C_1v71"]
reason = "mismatch at every corner"
unit = "LSB"
about = "largest DNL"

[[spec]]
name = "sndr_stretch"
figure = "model.sndr_db"
min = 29.5
unit = "dB"
about = "SNDR near Nyquist (model)"
stretch = true
