# one corner a session, named by CORNER and LIBS
set corner $::env(CORNER)

read_db $::env(RESULTS)/6_final.odb
foreach lib $::env(LIBS) {
  read_liberty $lib
}
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

# reports beside the figures
set report $::env(RESULTS)/sta_$corner.rpt
report_parasitic_annotation -report_unannotated > $report
check_setup -verbose >> $report
report_checks -path_delay max -format full_clock_expanded -digits 3 >> $report
report_checks -path_delay min -format full_clock_expanded -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report

puts "setup_slack_${corner}_ns = [format %.3f [sta::worst_slack -max]]"
puts "hold_slack_${corner}_ns = [format %.3f [sta::worst_slack -min]]"

# logic cells, without taps, fill and decaps
set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[regexp {__(tapvpwrvgnd|fill|decap)} [$master getName]]} {
    continue
  }
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight] / 1e6}]
}
set core [[ord::get_db_block] getCoreArea]
puts "cells = $cells"
puts "cell_area_um2 = [format %.0f $area]"
puts "core_area_um2 = [format %.0f [expr {[$core dx] * [$core dy] / 1e6}]]"
