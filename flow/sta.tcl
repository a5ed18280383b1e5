# bastap logic timing at one library corner

# Load the routed logic and its extracted wires
read_db $::env(FLOW_RESULTS)/6_final.odb
foreach library $::env(STA_LIBS) {
  read_liberty $library
}
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

proc ns {seconds} {
  return [format %.4f [expr {$seconds * 1e9}]]
}

# Report the worst slack of each check
foreach {check delay} {setup max hold min} {
  set ends [find_timing_paths -path_delay $delay -sort_by_slack -group_path_count 1]
  if {[llength $ends] == 0} {
    error "no $check path was found"
  }
  puts "${check}_slack_ns = [ns [[lindex $ends 0] slack]]"
  puts "${check}_startpoint = [get_full_name [[[[lindex $ends 0] path] start_path] pin]]"
  puts "${check}_endpoint = [get_full_name [[[lindex $ends 0] path] pin]]"
}

# Report each word bit's clock-to-output at its port
foreach port [get_ports {word[*]}] {
  set name [get_full_name $port]
  foreach delay {max min} {
    set ends [find_timing_paths -to $port -path_delay $delay]
    if {[llength $ends] != 1} {
      error "expected one $delay path to $name, found [llength $ends]"
    }
    puts "clock_to_output $delay $name = [ns [[[lindex $ends 0] path] arrival]]"
  }
}

# Report each word bit's clock-to-output from the PRBS generators, the bits that carry data
set generators [get_cells {prbs7_generator.* prbs31_generator.*}]
if {[llength $generators] == 0} {
  error "no flip-flop of the PRBS generators was found"
}
foreach port [get_ports {word[*]}] {
  set name [get_full_name $port]
  foreach delay {max min} {
    set ends [find_timing_paths -from $generators -to $port -path_delay $delay]
    if {[llength $ends] != 1} {
      error "expected one $delay path from the PRBS generators to $name, found [llength $ends]"
    }
    set end [lindex $ends 0]
    puts "data_clock_to_output $delay $name = [ns [[$end path] arrival]]"
    puts "data_startpoint $delay $name = [get_full_name [[[$end path] start_path] pin]]"
  }
}

# Report the supply power at the word clock, vectorless
set power [sta::design_power [sta::cmd_scene]]
puts "power_uw = [format %.3f [expr {[lindex $power 3] * 1e6}]]"
