# Made-up cells of ideal sources, for the tests of sessions and retries; the kit only names the
# process section of the empty test models

[library]
name = "kiln_made_up"
kit = "sky130_fd_sc_hd"
header_corner = "tt_025C_1v80"

[[operating_conditions]]
name = "tt_025C_1v80"
process = "tt"
voltage = 1.80
temperature = 25
method = "direct"

[[template]]
name = "delay"
index_1 = [0.1, 0.3]
index_2 = [1.0]

[[cell]]
name = "good_buffer"
inputs = ["A"]
outputs = ["Y"]
delay = "delay"

[[cell]]
name = "stuck_buffer"
inputs = ["A"]
outputs = ["Y"]
delay = "delay"
