# Slack and power at each corner, and the logic's cell area, after extraction
set report [file join $::env(REPORTS_DIR) 6_corners.rpt]
set paths [file join $::env(REPORTS_DIR) 6_corner_paths.rpt]
close [open $report w]
close [open $paths w]

proc append_line {file text} {
  set stream [open $file a]
  puts $stream $text
  close $stream
}

# The timer carries no activity through the divider flop, so the logic clock's is set at its buffer.
set_power_activity -pins [get_pins clock_buffer/X] -duty 0.5 \
  -density [expr {2.0 / [get_property [get_clocks clk] period]}]

foreach corner $::env(CORNERS) {
  append_line $report "corner $corner"
  append_line $report "setup"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 4 >> $report
  append_line $report "hold"
  report_checks -path_delay min -scenes $corner -format slack_only -digits 4 >> $report
  append_line $report "power"
  report_power -corner $corner -digits 4 >> $report

  append_line $paths "corner $corner"
  report_checks -path_delay max -scenes $corner -group_path_count 3 \
    -format full_clock_expanded -fields {slew cap fanout} >> $paths
  report_checks -path_delay min -scenes $corner -group_path_count 3 \
    -format full_clock_expanded -fields {slew cap fanout} >> $paths
}

# cell area without fill
set block [ord::get_db_block]
set micron [[ord::get_db_tech] getDbUnitsPerMicron]
set area 0.0
set cells 0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master isFiller]} continue
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($micron * $micron)}]
  incr cells
}
append_line $report "cells $cells"
append_line $report [format "cell area %.1f um2" $area]
