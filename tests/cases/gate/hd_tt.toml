# hd ebufn_2 at tt_025C_1v80, whose Liberty is the test case beside this file

[library]
name = "kiln_sky130_fd_sc_hd"
kit = "sky130_fd_sc_hd"
header_corner = "tt_025C_1v80"
output = "tests/cases/gate"

[[operating_conditions]]
name = "tt_025C_1v80"
process = "tt"
voltage = 1.80
temperature = 25
method = "direct"

[[template]]
name = "delay_ebufn_2"
index_1 = [0.01, 0.03, 0.05]
index_2 = [0.003334, 0.004334, 0.005334]

[[cell]]
name = "sky130_fd_sc_hd__ebufn_2"
inputs = ["A", "TE_B"]
outputs = ["Z"]
delay = "delay_ebufn_2"
