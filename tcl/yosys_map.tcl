set liberty $::env(QUIETLINE_LIBERTY)
set design $::env(QUIETLINE_DESIGN)
set top $::env(QUIETLINE_TOP)
set netlist $::env(QUIETLINE_NETLIST)

# the library's cells as black boxes, so that checks know their pin directions
yosys read_liberty -lib $liberty

# generic synthesis
yosys read_verilog $design
yosys synth -flatten -top $top

# mapping onto the library
yosys abc -liberty $liberty
yosys opt_clean -purge
yosys check -assert
yosys stat -liberty $liberty

yosys write_verilog -noattr -noexpr $netlist
