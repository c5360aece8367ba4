# hd inv_1 at both shipped corners on a grid of its own, one deck a corner, run one at a time

[library]
name = "kiln_interrupt_test"
kit = "sky130_fd_sc_hd"
header_corner = "tt_025C_1v80"

[[operating_conditions]]
name = "tt_025C_1v80"
process = "tt"
voltage = 1.80
temperature = 25
method = "direct"

[[operating_conditions]]
name = "ss_n40C_1v44"
process = "ss"
voltage = 1.44
temperature = -40
method = "direct"

# no refinement, so that each corner is exactly one deck
[refine]
percent = 1.5
picoseconds = 0.7
passes = 0
miss_percent = 5.0
miss_picoseconds = 2.0

[simulation]
# a step of at most 0.5 ps keeps each deck running for seconds, so that a test polling 100 ms apart
# finds the second deck running; at 50 ps it ran for a quarter of a second and a poll could miss it
max_step_ps = 0.5
retries = 2
workers = 1

[[template]]
name = "delay_inv_1"
index_1 = [0.1, 0.2]
index_2 = [0.003, 0.006]

[[cell]]
name = "sky130_fd_sc_hd__inv_1"
inputs = ["A"]
outputs = ["Y"]
delay = "delay_inv_1"
