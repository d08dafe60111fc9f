source [file join [file dirname [info script]] plan.tcl]
# The plan sets liberty_files, netlist_file, top_module, input_ports, end_ports, end_edges, launches, slew,
# loads, cases, path_count and group_count.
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
foreach case $cases {
  set_case_analysis [lindex $case 1] [get_ports [lindex $case 0]]
}
set_input_transition $slew [get_ports $input_ports]
foreach load $loads {
  set_load [lindex $load 1] [get_ports [lindex $load 0]]
}

# DEAD ARCS
# The delay calculator of OpenSTA 3.1.0 merges into an output's slew the slews of timing groups that the
# constants rule out (a false `when`, or the arcs of a tied pin). Every edge that OpenSTA's constant propagation
# marks as disabled is disabled here for the delay calculator too, except a non_unate group whose arcs the
# constants rule out only in part.
foreach instance [get_cells *] {
  foreach edge [concat {*}[get_timing_edges -of_objects $instance]] {
    if { ![$edge is_disabled_constant] } { continue }
    if { [$edge sense] == "non_unate" } {
      set from_value [sta::pin_sim_logic_value [get_property $edge from_pin]]
      if { $from_value != "0" && $from_value != "1" } { continue }
    }
    set_disable_timing $edge
  }
}

# PATHS
# in POCV mode an arrival is its mean plus the quantile times its sigma
puts "irva quantile [sta::pocv_quantile]"
# every distinct path to every end, because ngspice decides which of them switches the end
# without -to, a path also ends at the pin where the constants stop it
set to_options [list {}]
set end_objects [all_outputs]
if { [llength $end_ports] } {
  set end_objects [get_ports $end_ports]
  set to_options [list [list -to $end_objects]]
}
# OpenSTA enumerates an end's paths only with the end edge of its worst path, so a plan that lists the
# longest paths of a whole netlist asks for each end edge in turn
if { [llength $end_edges] } {
  set to_options {}
  foreach end_edge $end_edges {
    lappend to_options [list -${end_edge}_to $end_objects]
  }
}
foreach launch $launches {
  set index 0
  foreach to_option $to_options {
    set ends [find_timing_paths -unconstrained -${launch}_from [get_ports $input_ports] {*}$to_option \
                -group_path_count $group_count -endpoint_path_count $path_count -unique_paths_to_endpoint]
    foreach path_end $ends {
      set edge [$path_end end_transition]
      puts "irva path $launch $index [get_full_name [get_property $path_end endpoint]] $edge\
        [$path_end data_arrival_time]"
      foreach point [get_property $path_end points] {
        set pin [get_property $point pin]
        puts "irva point $launch $index [get_full_name $pin] [get_property $point arrival]\
          [get_property $pin slew_max_rise] [get_property $pin slew_max_fall]"
      }
      incr index
    }
  }
}
puts "irva done"
