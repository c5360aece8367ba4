# Map one design onto one Liberty file and keep only that library's cells

set liberty $::env(LIBERTY)
set design $::env(DESIGN)
set stem $::env(STEM)

# design and library
yosys read_verilog $design
yosys read_liberty -lib $liberty

# synthesis and mapping
yosys synth -flatten -auto-top
yosys abc -liberty $liberty
yosys opt_clean

# leftover cells
yosys hierarchy -check
yosys select -assert-none {t:$*}
yosys select -assert-min 1 {t:*}

# results
yosys tee -q -o $stem.stat stat -liberty $liberty
yosys write_verilog -noattr $stem.v
