source [file join [file dirname [info script]] plan.tcl]
# The plan sets liberty_files, netlist_file, top_module, input_port, slew, loads, cases and path_count.
irva_plan IRVA_PATH_PLAN

# LIBRARY AND NETLIST
sta::set_pocv_mode normal
foreach liberty_file $liberty_files {
  if { [catch { read_liberty $liberty_file } message] } {
    irva_fail "read_liberty: $message"
  }
}
if { [catch { read_verilog $netlist_file } message] } {
  irva_fail "read_verilog: $message"
}
if { [catch { link_design $top_module } message] } {
  irva_fail "link_design: $message"
}

# STIMULUS AND LOADS
# no parasitics are read, so each net carries only the pin capacitance of its fan-out
# A pin tied to a constant never switches, yet OpenSTA still merges the slew of its arcs into the
# output's, so its arcs are disabled as well.
foreach case $cases {
  set port [lindex $case 0]
  set_case_analysis [lindex $case 1] [get_ports $port]
  foreach pin [get_pins -quiet -of_objects [get_nets $port]] {
    set name [get_full_name $pin]
    set_disable_timing -from [file tail $name] [get_cells [file dirname $name]]
  }
}
set_input_transition $slew [get_ports $input_port]
foreach load $loads {
  set_load [lindex $load 1] [get_ports [lindex $load 0]]
}

# PATHS
# in POCV mode an arrival is its mean plus the quantile times its sigma
puts "irva quantile [sta::pocv_quantile]"
# one path an end, the latest, because ngspice measures the end and not a path
foreach launch {rise fall} {
  set ends [find_timing_paths -unconstrained -${launch}_from [get_ports $input_port] \
              -group_path_count $path_count -endpoint_path_count 1]
  set index 0
  foreach path_end $ends {
    set edge [$path_end end_transition]
    puts "irva path $launch $index [get_full_name [get_property $path_end endpoint]] $edge [$path_end data_arrival_time]"
    foreach point [get_property $path_end points] {
      set pin [get_property $point pin]
      puts "irva point $launch $index [get_full_name $pin] [get_property $point arrival]\
        [get_property $pin slew_max_rise] [get_property $pin slew_max_fall]"
    }
    incr index
  }
}
puts "irva done"
