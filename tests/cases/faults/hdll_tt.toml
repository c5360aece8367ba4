# The CI sample of sky130_fd_sc_hdll at tt_025C_1v80 alone, which the hd-netlist fault rebuilds. Every
# cell of the sample is listed, so that the file it writes holds them all.

[library]
name = "kiln_sky130_fd_sc_hdll"
kit = "sky130_fd_sc_hdll"
header_corner = "tt_025C_1v80"
pending = "signoff/pending"

[[operating_conditions]]
name = "tt_025C_1v80"
process = "tt"
voltage = 1.80
temperature = 25
method = "direct"

# the fit of configs/hdll.toml, so that tt_025C_1v80 is refined on the same grid and at the same
# slowest node, and every cell but a21oi_2 comes from the cache; with no fitted corner to set a
# range, the header is refined on its whole extended grid, which is as far as configs/hdll.toml
# refines it while one of its fitted corners reaches 5 ns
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
name = "delay_a21oi_2"
index_1 = "kit"
index_2 = "kit"

[[template]]
name = "delay_inv_1"
index_1 = "kit"
index_2 = "kit"

[[template]]
name = "delay_nand2_1"
index_1 = "kit"
index_2 = "kit"

[[template]]
name = "delay_buf_8"
index_1 = "kit"
index_2 = "kit"

[[template]]
name = "delay_ebufn_2"
index_1 = "kit"
index_2 = "kit"

# a21oi_2, the cell whose netlist the fault swaps, is refined at tt_025C_1v80 alone: signoff's arcs
# check judges that corner's tables, and the slowest node only anchors a fit that this file has not
[[cell]]
name = "sky130_fd_sc_hdll__a21oi_2"
inputs = ["A1", "A2", "B1"]
outputs = ["Y"]
delay = "delay_a21oi_2"
netlist = "schematic"
fit_anchor = false

[[cell]]
name = "sky130_fd_sc_hdll__inv_1"
inputs = ["A"]
outputs = ["Y"]
delay = "delay_inv_1"
netlist = "schematic"

[[cell]]
name = "sky130_fd_sc_hdll__nand2_1"
inputs = ["A", "B"]
outputs = ["Y"]
delay = "delay_nand2_1"
netlist = "schematic"

[[cell]]
name = "sky130_fd_sc_hdll__buf_8"
inputs = ["A"]
outputs = ["X"]
delay = "delay_buf_8"
netlist = "schematic"

[[cell]]
name = "sky130_fd_sc_hdll__ebufn_2"
inputs = ["A", "TE_B"]
outputs = ["Z"]
delay = "delay_ebufn_2"
netlist = "schematic"
