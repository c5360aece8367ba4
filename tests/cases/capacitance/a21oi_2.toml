# hdll a21oi_2 at tt on a 3 by 3 grid; capacitance is taken at the middle point, a slow ramp and a light load

[library]
name = "kiln_capacitance_test"
kit = "sky130_fd_sc_hdll"
header_corner = "tt_025C_1v80"

[[operating_conditions]]
name = "tt_025C_1v80"
process = "tt"
voltage = 1.80
temperature = 25
method = "direct"

[[template]]
name = "delay_a21oi_2"
index_1 = [0.650743, 1.5, 3.0]
index_2 = [0.0005, 0.001177179, 0.0027715]

[[cell]]
name = "sky130_fd_sc_hdll__a21oi_2"
inputs = ["A1", "A2", "B1"]
outputs = ["Y"]
delay = "delay_a21oi_2"

[refine]
percent = 1.5
picoseconds = 0.7
passes = 0
miss_percent = 5.0
miss_picoseconds = 2.0
