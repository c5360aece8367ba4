# hd nand2_6 with input B left out, though nand2_8, which stands in for it, has B

[library]
name = "kiln_sky130_fd_sc_hd"
kit = "sky130_fd_sc_hd"
header_corner = "tt_025C_1v80"

[[operating_conditions]]
name = "tt_025C_1v80"
process = "tt"
voltage = 1.80
temperature = 25
method = "direct"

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
name = "delay_nand2_6"
index_1 = "kit"
index_2 = "kit"

[[cell]]
name = "sky130_fd_sc_hd__nand2_6"
inputs = ["A"]
outputs = ["Y"]
delay = "delay_nand2_6"
netlist = "schematic"
