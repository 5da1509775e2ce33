set results $::env(RESULTS_DIR)
set corners {slow fast}

# DATABASE AND LIBRARIES
read_db $results/6_final.odb
define_corners {*}$corners
foreach corner $corners {
  set key "[string toupper $corner]_LIB_FILES"
  foreach lib $::env($key) {
    read_liberty -corner $corner $lib
  }
}
read_sdc $::env(SDC_FILE)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

proc captured { command } {
  sta::redirect_string_begin
  eval $command
  return [sta::redirect_string_end]
}

proc require_number { name value } {
  if { ![string is double -strict $value] || abs($value) > 1e6 } {
    error "$name could not be read (got '$value')"
  }
  return $value
}

# TIMING
set worst_setup {}
set worst_hold {}
foreach corner $corners {
  set setup [require_number "setup slack at $corner" \
    [sta::worst_slack -max -corner $corner]]
  set hold [require_number "hold slack at $corner" \
    [sta::worst_slack -min -corner $corner]]
  puts [format "corner %s: setup slack %.4f ns, hold slack %.4f ns" $corner $setup $hold]
  lappend worst_setup $setup
  lappend worst_hold $hold
  report_checks -path_delay max -corner $corner -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 > $::env(REPORTS_DIR)/final_setup_$corner.rpt
  report_checks -path_delay min -corner $corner -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 > $::env(REPORTS_DIR)/final_hold_$corner.rpt
}
set electrical [captured {report_check_types -violators -max_slew -max_capacitance -max_fanout}]
puts "electrical violators: [string trim $electrical]"

# CODE OUTPUT ARRIVALS
# The line's code register samples coarse and fine together, so the spread from the earliest
# to the latest bit arrival after the clk_ctl edge is the bus skew it must tolerate.
set code_ports [get_ports {coarse[*] fine[*]}]
if { [llength $code_ports] != 13 } {
  error "expected 13 code outputs, found [llength $code_ports]"
}
set code_spreads {}
foreach corner $corners {
  set earliest {}
  set latest {}
  foreach port $code_ports {
    set name [get_full_name $port]
    foreach {delay arrivals} {min earliest max latest} {
      set ends [find_timing_paths -to $port -path_delay $delay -corner $corner]
      if { [llength $ends] != 1 } {
        error "no single $delay path to $name at $corner"
      }
      set arrival [require_number "$delay arrival of $name at $corner" \
        [expr { [[lindex $ends 0] data_arrival_time] * 1e9 }]]
      lappend $arrivals $arrival
      puts [format "code arrival %s %s %s: %.4f ns" $corner $delay $name $arrival]
    }
  }
  set first [tcl::mathfunc::min {*}$earliest]
  set last [tcl::mathfunc::max {*}$latest]
  puts [format "corner %s: code arrivals %.4f to %.4f ns, spread %.4f ns" \
    $corner $first $last [expr { $last - $first }]]
  lappend code_spreads [expr { $last - $first }]
}

# ROUTING CHECK
set drc_file $::env(REPORTS_DIR)/final_drc.rpt
drt::check_drc -output_file $drc_file
set violations 0
set handle [open $drc_file r]
while { [gets $handle line] >= 0 } {
  if { [string match "violation type:*" [string trim $line]] } {
    incr violations
  }
}
close $handle

# CELLS AND AREA
set cells 0
set area 0.0
set block [ord::get_db_block]
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if { [$master isFiller] } {
    continue
  }
  incr cells
  set area [expr { $area + [ord::dbu_to_microns [$master getWidth]] \
    * [ord::dbu_to_microns [$master getHeight]] }]
}

# POWER
set power_report [captured {report_power -corner slow}]
if { ![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $power_report -> power_w] } {
  error "no total in the power report"
}
require_number "power" $power_w

# FIGURES
puts "route_violations = $violations"
puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$worst_setup]]
puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$worst_hold]]
puts "cells = $cells"
puts [format "area_um2 = %.1f" $area]
puts [format "power_mw = %.4f" [expr { $power_w * 1e3 }]]
puts [format "code_skew_ns = %.4f" [tcl::mathfunc::max {*}$code_spreads]]
