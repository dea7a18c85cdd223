# Setup and hold slack under variation

# Pick the library from pocv_liberty, or from POCV_LIBERTY in the environment
if { ![info exists pocv_liberty] } {
  if { ![info exists ::env(POCV_LIBERTY)] } {
    error "set pocv_liberty or POCV_LIBERTY to the Liberty file to time"
  }
  set pocv_liberty $::env(POCV_LIBERTY)
}
if { ![file readable $pocv_liberty] } {
  error "cannot read Liberty file $pocv_liberty"
}
set case_dir [file join [file dirname [file normalize [info script]]] .. tests cases pocv]

# Run one step, echo what it printed and fail on any warning
proc run_clean { step body } {
  sta::redirect_string_begin
  set failed [catch { uplevel 1 $body } message]
  set output [sta::redirect_string_end]
  puts -nonewline $output
  if { $failed } {
    error "$step failed: $message"
  }
  if { [regexp -line {^Warning} $output] } {
    error "$step printed a warning"
  }
  return $output
}

# Turn variation on before the library is read
# Switching the mode after a timing update crashes this OpenSTA, so it is set first.
set sta_pocv_mode normal
set sta_pocv_quantile 3
puts "pocv mode $sta_pocv_mode, quantile $sta_pocv_quantile"

# Read the library, netlist and constraints
puts "reading $pocv_liberty"
run_clean read_liberty { read_liberty $pocv_liberty }
run_clean read_verilog { read_verilog [file join $case_dir pocv_top.v] }
run_clean link_design { link_design pocv_top }
run_clean read_sdc { read_sdc -echo [file join $case_dir pocv_top.sdc] }

# Report one check and return its slack
# Only the slack line of report_checks carries the sigma term in this OpenSTA.
proc check_slack { path_delay } {
  set report [run_clean "report_checks -path_delay $path_delay" {
    report_checks -path_delay $path_delay -from launch/CLK -to capture/D \
      -fields {slew variation input_pin} -digits 6
  }]
  if { ![regexp -line {^\s*(-?[0-9]+\.[0-9]+)\s+slack \((MET|VIOLATED)\)} $report -> slack] } {
    error "no slack in the $path_delay report"
  }
  return $slack
}

# Print the path slacks
set setup_slack [check_slack max]
set hold_slack [check_slack min]
puts "setup slack $setup_slack ns"
puts "hold slack $hold_slack ns"
