# Controller timing at one corner

# Load the routed design with one corner's Liberty
read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(SPEF)

# Stop on missing constraints
if {![check_setup -verbose]} {
  puts stderr "sta: check_setup found unconstrained ports or endpoints"
  exit 1
}

# Report the worst paths for the log
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# Measure the launch of every analog-facing output
# A path's tag names its launching clock and edge. The launch counts from
# that edge at the clock port, with the tree included.
proc launch {ports delay} {
  set clock [sta::find_clock clk]
  set times {}
  foreach port [get_ports $ports] {
    set ends [find_timing_paths -to $port -path_delay $delay \
      -group_path_count 100 -endpoint_path_count 4]
    if {[llength $ends] == 0} {
      puts stderr "sta: no $delay path to [get_full_name $port]"
      exit 1
    }
    foreach end $ends {
      set tag [[$end path] tag]
      if {![regexp {^\S+ \S+ \S+ clk ([v^]) } $tag -> mark]} {
        puts stderr "sta: no launching edge of clk in tag '$tag'"
        exit 1
      }
      set edge [expr {$mark eq "^" ? "rise" : "fall"}]
      set time [expr {([$end data_arrival_time] - [$clock time $edge]) * 1e9}]
      puts [format "sta: %s %s %s launched by the %s edge at %.4f ns" \
        [get_full_name $port] $delay [$end end_transition] $edge $time]
      lappend times $time
    }
  }
  return $times
}

set analog {dac_p[*] dac_n[*] sample cmp_en}
set longest [tcl::mathfunc::max {*}[launch $analog max]]
set shortest [tcl::mathfunc::min {*}[launch $analog min]]

# Print the figures of this corner
puts [format "setup_slack_ns = %.4f" [expr {[sta::worst_slack_cmd max] * 1e9}]]
puts [format "hold_slack_ns = %.4f" [expr {[sta::worst_slack_cmd min] * 1e9}]]
puts [format "launch_max_ns = %.4f" $longest]
puts [format "launch_min_ns = %.4f" $shortest]
puts "slew_violations = [sta::max_slew_violation_count]"
puts "capacitance_violations = [sta::max_capacitance_violation_count]"
