# ------------------------------------------------------------------------------------------
# paths.tcl - OpenSTA procedures for the irna whole-path check
# ------------------------------------------------------------------------------------------

proc irna_paths_read {liberty verilog top} {
  read_liberty $liberty
  read_verilog $verilog
  link_design $top
  set_cmd_units -time ps -capacitance fF
  report_units
}

# Every combination prints one marker line and then the full path report. Input transitions
# are in ps and loads in fF, as set_cmd_units above makes them.
proc irna_paths_report {chains slews loads digits} {
  foreach slew $slews {
    foreach load $loads {
      set_input_transition $slew [all_inputs]
      set_load $load [all_outputs]
      foreach chain $chains {
        foreach edge {rise fall} {
          puts "irna-path chain=$chain slew_ps=$slew load_ff=$load edge=$edge"
          report_checks -unconstrained -path_delay max \
            -from [get_ports ${chain}_in] -${edge}_to [get_ports ${chain}_out] \
            -format full -fields {cap slew input_pins} -digits $digits
        }
      }
    }
  }
  puts "irna-paths-done"
}
