# Mapped design in OpenSTA with the NLDM and the CCS delay calculator
# Set before this script: liberty, verilog, top, spef, slew_ns, reports (0 to read the design alone),
# survey, group_count, endpoint_count and paths (name, steps and the inputs held by case analysis, for each).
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

# Case analysis disables the arcs of a held cell whose `when` the held inputs fail, and OpenSTA 3.1.0 leaves
# them out of its arrivals but still merges their slews into the output's (xnor2_1 A with B high: 0.76 ns
# where its own arc gives 0.37 ns), so they are disabled outright on the path's cells, wherever another arc
# between the same pins stays.
proc disable_held_arcs {steps} {
  set pins {}
  foreach {kind edge pin} $steps {
    if {$kind eq "through"} {
      lappend pins $pin
    }
  }
  set disabled {}
  foreach {into out} $pins {
    set arcs [get_timing_edges -from [get_pins $into] -to [get_pins $out]]
    set held {}
    foreach arc $arcs {
      if {[sta::Edge_is_disabled_constant $arc]} {
        lappend held $arc
      }
    }
    if {[llength $held] < [llength $arcs]} {
      foreach arc $held {
        set_disable_timing $arc
        lappend disabled $arc
      }
    }
  }
  return $disabled
}

# report each chosen path with each calculator; the CCS calculator says which arcs it timed from the vectors
foreach calculator {dmp_ceff_elmore ccs_ceff} {
  set_delay_calculator $calculator
  if {$calculator eq "ccs_ceff"} {
    sta::set_debug ccs_dcalc 1
  }
  foreach {name steps held} $paths {
    foreach {port level} $held {
      set_case_analysis $level [get_ports $port]
    }
    set disabled {}
    if {$held ne ""} {
      set disabled [disable_held_arcs $steps]
    }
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
    foreach arc $disabled {
      unset_disable_timing $arc
    }
    foreach {port level} $held {
      unset_case_analysis [get_ports $port]
    }
  }
  sta::set_debug ccs_dcalc 0
}
