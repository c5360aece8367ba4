# the kit name "nokit" is not a kit that Kiln reads

[library]
name = "kiln_cli_test"
kit = "nokit"
header_corner = "tt_025C_1v80"

[[operating_conditions]]
name = "tt_025C_1v80"
process = "tt"
voltage = 1.80
temperature = 25
method = "direct"

[[template]]
name = "delay_a21oi_2"
index_1 = [0.122474]
index_2 = [0.006525105]

[[cell]]
name = "sky130_fd_sc_hdll__a21oi_2"
inputs = ["A1", "A2", "B1"]
outputs = ["Y"]
delay = "delay_a21oi_2"
