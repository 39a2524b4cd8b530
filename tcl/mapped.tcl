# Mapped design in OpenSTA with the NLDM and the CCS delay calculator
# Set before this script: liberty, verilog, top, spef, slew_ns, reports (0 to read the design alone),
# survey, group_count, endpoint_count and paths.
# Every figure is printed with six digits, in the library's units.

read_liberty $liberty
read_verilog $verilog
link_design $top
read_spef $spef
report_parasitic_annotation -report_unannotated
set_input_transition $slew_ns [all_inputs]
if {!$reports} {
  return
}

# list the design's paths with the default calculator
if {$survey} {
  report_checks -unconstrained -group_path_count $group_count -endpoint_path_count $endpoint_count \
    -digits 6 -fields {input_pins}
  return
}

# report each chosen path with each calculator; the CCS calculator says which arcs it timed from the vectors
foreach calculator {dmp_ceff_elmore ccs_ceff} {
  set_delay_calculator $calculator
  if {$calculator eq "ccs_ceff"} {
    sta::set_debug ccs_dcalc 1
  }
  foreach {name steps} $paths {
    set options {}
    foreach {kind edge pin} $steps {
      if {$kind eq "through"} {
        set object [get_pins $pin]
      } else {
        set object [get_ports $pin]
      }
      lappend options -${edge}_${kind} $object
    }
    puts "path $name $calculator"
    report_checks {*}$options -unconstrained -digits 6 -fields {slew cap input_pins}
  }
  sta::set_debug ccs_dcalc 0
}
