# ------------------------------------------------------------------------------------------
# receivers.tcl - reads the library and its receiver models together
# ------------------------------------------------------------------------------------------

proc irna_read_receivers {liberty receivers} {
  read_liberty $liberty
  read_liberty $receivers
  puts "irna-read [llength [get_libs *]] libraries"
}
