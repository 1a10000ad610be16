kind = "models"
kit = "sky130"

[[corner]]
name = "tt_27C_1v80"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_m20C_1v71"
process = "ss"
vdd = 1.71
temp = -20

[[spec]]
name = "all_codes"
figure = "ramp.missing_codes"
max = 0
unit = "codes"
about = "ramp: codes never seen"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
unit = "mismatches"
about = "self-checking bench of the logic"
corners = ["tt_27C_1v80"]
reason = "RTL simulation has no process corner"
