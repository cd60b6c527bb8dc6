# pharam self-test timing report

# load the routed design with the committed SDC
# The flow writes its own SDC back after every step, so the figures are taken against the
# constraints as committed.
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(PHARAM_SDC)
source $::env(PLATFORM_DIR)/setRC.tcl
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

set report [open $::env(PHARAM_REPORT) w]
set macro_outputs [get_ports {mem_ce mem_we mem_a[*] mem_d[*]}]
set macro_inputs [get_ports {mem_q[*]}]

# worst slack at each corner
foreach corner $::env(CORNERS) {
  puts $report "setup_slack_${corner}_ns = [format %.4f [sta::worst_slack -max -corner $corner]]"
  puts $report "hold_slack_${corner}_ns = [format %.4f [sta::worst_slack -min -corner $corner]]"
}

# slack of every macro port, setup and hold at each corner
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    foreach port [concat $macro_outputs $macro_inputs] {
      set name [get_full_name $port]
      if {[get_property $port direction] == "output"} {
        set paths [find_timing_paths -to $port -path_delay $delay -scenes $corner]
      } else {
        set paths [find_timing_paths -from $port -path_delay $delay -scenes $corner]
      }
      foreach path $paths {
        puts $report "port $name $delay $corner = [format %.4f [get_property $path slack]]"
      }
    }
  }
}

# worst paths at the macro pins
set paths $::env(PHARAM_PATHS)
foreach corner $::env(CORNERS) {
  report_checks -to $macro_outputs -path_delay min_max -scenes $corner -format full > $paths.$corner.out
  report_checks -from $macro_inputs -path_delay min_max -scenes $corner -format full > $paths.$corner.in
}

# show the derate is in effect
# This comes last because it leaves the late derate off.
set derated [sta::worst_slack -max -corner slow]
set_timing_derate -late -cell_delay 1.0
set_timing_derate -late -net_delay 1.0
set plain [sta::worst_slack -max -corner slow]
puts $report "derate_gain_ns = [format %.4f [expr {$plain - $derated}]]"
close $report
