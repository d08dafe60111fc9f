source [file join [file dirname [info script]] plan.tcl]
# The plan sets liberty_file, netlist_file, top_module and checks.
irva_plan IRVA_READBACK_PLAN

# LIBRARY AND NETLIST
if { [catch { read_liberty $liberty_file } message] } {
  irva_fail "read_liberty: $message"
}
puts "irva read_liberty done"
if { [catch { read_verilog $netlist_file } message] } {
  irva_fail "read_verilog: $message"
}
if { [catch { link_design $top_module } message] } {
  irva_fail "link_design: $message"
}

# SIGMA MODE
# An unknown mode name falls back to scalar without a message, so the mode is read back.
sta::set_pocv_mode normal
if { [sta::pocv_mode] != "normal" } {
  irva_fail "pocv mode is [sta::pocv_mode], not normal"
}
set scene [sta::cmd_scene]

# ARCS AT EVERY POINT
# Each edge is named with its condition before its report, because OpenSTA keeps
# the timing groups of one pin pair in an order of its own.
foreach check $checks {
  lassign $check instance inputs outputs points
  set input_ports [lmap pair $inputs { lindex $pair 1 }]
  set output_ports [lmap pair $outputs { lindex $pair 1 }]
  foreach point $points {
    lassign $point slew load
    set_input_transition $slew [get_ports $input_ports]
    set_load $load [get_ports $output_ports]
    puts "irva point $instance $slew $load"
    foreach input $inputs {
      set from_pin [get_pins "$instance/[lindex $input 0]"]
      foreach output $outputs {
        set to_pin [get_pins "$instance/[lindex $output 0]"]
        foreach from_vertex [$from_pin vertices] {
          foreach to_vertex [$to_pin vertices] {
            set iter [$from_vertex out_edge_iterator]
            while { [$iter has_next] } {
              set edge [$iter next]
              if { [$edge to] == $to_vertex } {
                puts "irva edge $instance [lindex $input 0] [lindex $output 0] [$edge sense] when [$edge cond]"
                sta::report_edge_dcalc $edge $scene max 8
              }
            }
            $iter finish
          }
        }
      }
    }
  }
}
puts "irva done"
