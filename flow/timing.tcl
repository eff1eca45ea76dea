# routed design with its extracted wires
read_db $::env(RESULTS_DIR)/6_final.odb
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) {
  read_liberty -corner slow $lib
}
foreach lib $::env(FAST_LIB_FILES) {
  read_liberty -corner fast $lib
}
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# one line per corner, check and output
puts "time_unit [format %.3g [sta::unit_scale time]]"
foreach corner {slow fast} {
  foreach delay {max min} {
    foreach port [get_ports -quiet {en1 en2 en3}] {
      set name [get_full_name $port]
      set paths [find_timing_paths -to $port -path_delay $delay -corner $corner]
      if { [llength $paths] != 1 } {
        puts "path $corner $delay $name none"
        continue
      }
      set slack [get_property [lindex $paths 0] slack]
      puts "path $corner $delay $name $slack"
    }
  }
}
