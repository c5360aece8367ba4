# hdll ebufn_2 at tt_025C_1v80 alone, for timing one cell and corner of the CI sample as a whole process

[library]
name = "kiln_sky130_fd_sc_hdll"
kit = "sky130_fd_sc_hdll"
header_corner = "tt_025C_1v80"

[[operating_conditions]]
name = "tt_025C_1v80"
process = "tt"
voltage = 1.80
temperature = 25
method = "direct"

# the fit of configs/hdll.toml, so that tt_025C_1v80 is refined on the same grid and at the same
# slowest node as in CI
[fit.tt]
voltage = [1.20, 1.35, 1.50, 1.70, 1.95]
temperature = [-40, 25, 75, 125]
slew_corner = "ss_n40C_1v44"

[[supply]]
name = "VPWR"
type = "primary_power"

[[supply]]
name = "VGND"
type = "primary_ground"

[[pin_supply]]
cell = "*"
pin = "*"
power = "VPWR"
ground = "VGND"

[[template]]
name = "delay_ebufn_2"
index_1 = "kit"
index_2 = "kit"

[[cell]]
name = "sky130_fd_sc_hdll__ebufn_2"
inputs = ["A", "TE_B"]
outputs = ["Z"]
delay = "delay_ebufn_2"
netlist = "schematic"
