proc irva_fail { message } {
  puts "irva error [string map {"\n" " "} $message]"
  exit 1
}

if { ![info exists ::env(IRVA_LIBERTY)] } {
  irva_fail "IRVA_LIBERTY is not set"
}

sta::set_pocv_mode normal
if { [sta::pocv_mode] != "normal" } {
  irva_fail "pocv mode is [sta::pocv_mode], not normal"
}
if { [catch { read_liberty $::env(IRVA_LIBERTY) } message] } {
  irva_fail "read_liberty: $message"
}
puts "irva read done"
