proc irva_fail { message } {
  puts "irva error [string map {"\n" " "} $message]"
  exit 1
}

# read the plan that the environment variable names
proc irva_plan { variable } {
  if { ![info exists ::env($variable)] } {
    irva_fail "$variable is not set"
  }
  uplevel #0 [list source $::env($variable)]
}
