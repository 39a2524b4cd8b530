# Map a design onto a Liberty library
# Set in the environment: MAP_LIBRARY, MAP_DESIGN, MAP_TOP and MAP_NETLIST.

set library $::env(MAP_LIBRARY)
set design $::env(MAP_DESIGN)
set top $::env(MAP_TOP)
set netlist $::env(MAP_NETLIST)

# synthesise flat
yosys read_verilog $design
yosys synth -flatten -top $top

# map onto the library
yosys read_liberty -lib $library
yosys abc -liberty $library
yosys opt_clean -purge
yosys check -assert

# report cells and area
yosys stat -liberty $library

# Leftover internal gates are written as instances rather than expressions, so that the netlist
# check sees any logic that abc did not map.
yosys write_verilog -noattr -noexpr $netlist
