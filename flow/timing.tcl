proc say { name value } {
  puts "$name = $value"
}

# Latest time at the pin that still meets its worst check, and the capture edge of that check.
proc pin_check { port kind } {
  set period [get_property [get_clocks clk] period]
  set ends [find_timing_paths -from [get_ports $port] -path_delay $kind -sort_by_slack]
  if { [llength $ends] == 0 } {
    error "no $kind path from $port"
  }
  set end [lindex $ends 0]
  set slack [get_property $end slack]
  set pin_arrival [get_property [lindex [get_property $end points] 0] arrival]
  # The required time lies within a few ns of the capture edge, which is a whole number of periods.
  set edge [expr { $period * round([$end data_required_time] * 1e9 / $period) }]
  if { $kind == "max" } {
    return [expr { $edge - ($pin_arrival + $slack) }]
  }
  return [expr { ($pin_arrival - $slack) - $edge }]
}

# Arrival at every output port named by pattern, from the rising edge that launched it.
proc output_arrivals { pattern kind } {
  set times {}
  foreach end [find_timing_paths -to [get_ports $pattern] -path_delay $kind -group_path_count 1000 \
                 -endpoint_path_count 1] {
    lappend times [expr { [$end data_arrival_time] * 1e9 }]
  }
  if { [llength $times] == 0 } {
    error "no $kind path to $pattern"
  }
  return $times
}

if { [catch {
  foreach liberty $::env(TIMING_LIBERTY) {
    read_liberty $liberty
  }
  read_db $::env(TIMING_ODB)
  read_sdc $::env(TIMING_SDC)
  read_spef $::env(TIMING_SPEF)
  set_propagated_clock [all_clocks]

  # DERATE
  set_timing_derate -late 1.05
  set_timing_derate -early 0.95

  # SLACK
  say setup_slack_ns [worst_slack -max]
  say hold_slack_ns [worst_slack -min]
  say setup_violations [llength [find_timing_paths -path_delay max -slack_max 0 -group_path_count 100000 \
                                   -endpoint_path_count 1]]
  say hold_violations [llength [find_timing_paths -path_delay min -slack_max 0 -group_path_count 100000 \
                                  -endpoint_path_count 1]]
  say max_slew_violations [sta::max_slew_violation_count]
  say max_capacitance_violations [sta::max_capacitance_violation_count]
  # sta::max_fanout_violation_count crashes in this OpenROAD, so the report's violators are counted instead.
  with_output_to_variable fanout_report { report_check_types -max_fanout -violators }
  say max_fanout_violations [regexp -all {VIOLATED} $fanout_report]

  # INPUT PINS
  foreach port {cmp rst_n} {
    say ${port}_setup_ns [pin_check $port max]
    say ${port}_hold_ns [pin_check $port min]
  }

  # OUTPUT PINS
  foreach {name pattern} {code code* lock lock enable enable} {
    say clk_to_${name}_max_ns [tcl::mathfunc::max {*}[output_arrivals $pattern max]]
    say clk_to_${name}_min_ns [tcl::mathfunc::min {*}[output_arrivals $pattern min]]
  }

  # AREA
  set block [ord::get_db_block]
  set dbu [$block getDbUnitsPerMicron]
  set cells 0
  set cell_area 0.0
  foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if { [$master isFiller] } {
      continue
    }
    incr cells
    set cell_area [expr { $cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu }]
  }
  set die [$block getDieArea]
  set core [$block getCoreArea]
  say cells $cells
  say cell_area_um2 $cell_area
  say die_area_um2 [expr { double([$die dx]) * [$die dy] / $dbu / $dbu }]
  say core_area_um2 [expr { double([$core dx]) * [$core dy] / $dbu / $dbu }]
} message] } {
  puts stderr "timing failed: $message"
  exit 1
}
exit 0
