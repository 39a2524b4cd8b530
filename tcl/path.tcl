# Wired chain in OpenSTA with the NLDM and the CCS delay calculator
# Set before this script: liberty, verilog, spef (empty for a chain without wires), load_pf (empty where the
# SPEF holds the output's load), slew_ns, and reports (0 to read the design alone).
# Every figure is printed with six digits, in the library's units.

read_liberty $liberty
read_verilog $verilog
link_design path
if {$spef ne ""} {
  read_spef $spef
  report_parasitic_annotation -report_unannotated
}
set_input_transition $slew_ns [get_ports in]
if {$load_pf ne ""} {
  set_load $load_pf [get_ports out]
}

# report both edges with each calculator; the CCS calculator says which arcs it timed from the vectors
if {!$reports} {
  return
}
foreach calculator {dmp_ceff_elmore ccs_ceff} {
  set_delay_calculator $calculator
  if {$calculator eq "ccs_ceff"} {
    sta::set_debug ccs_dcalc 1
  }
  foreach edge {rise fall} {
    puts "path $calculator $edge"
    report_checks -${edge}_from [get_ports in] -to [get_ports out] -unconstrained -digits 6 -fields {slew cap input_pins}
  }
  sta::set_debug ccs_dcalc 0
}
