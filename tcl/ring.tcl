# Ring period in OpenSTA
# Set before this script: liberty, verilog, input_pin, output_pin, stages, cut_rise_ns, cut_fall_ns, and sdf
# when the delays come from SDF. Every figure is printed with six digits, in the library's units.

read_liberty $liberty
read_verilog $verilog
link_design ring
if {$sdf ne ""} {
  read_sdf $sdf
}

# The Verilog opens the loop at stage 1's input, because OpenSTA would cut a closed loop at a stage
# of its own choosing. The port at the cut takes the ring's own slew there.
set_input_transition -rise $cut_rise_ns [get_ports cut]
set_input_transition -fall $cut_fall_ns [get_ports cut]

# report the way around from each edge at the cut
foreach edge {rise fall} {
  puts "ring path from $edge"
  report_checks -${edge}_from [get_ports cut] -to [get_ports back] -unconstrained -digits 6
}

# report every stage's arcs
for {set stage 1} {$stage <= $stages} {incr stage} {
  puts "ring stage $stage"
  report_dcalc -from [get_pins X$stage/$input_pin] -to [get_pins X$stage/$output_pin] -digits 6
}
