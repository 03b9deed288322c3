set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

define_corners slow fast
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# routing and antenna violations
set markers 0
set report [open $reports/5_route_drc.rpt]
foreach line [split [read $report] "\n"] {
  if { [string match "violation type:*" [string trim $line]] } {
    incr markers
  }
}
close $report
set antennas [check_antennas]
puts "violations = [expr $markers + $antennas]"

# worst of both corners, derates from the sdc
set setup [expr min([sta::worst_slack -corner slow -max], [sta::worst_slack -corner fast -max])]
set hold [expr min([sta::worst_slack -corner slow -min], [sta::worst_slack -corner fast -min])]
puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]

# logic cells, without taps, fill and decaps
set cells 0
set area 0.0
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [regexp {tapvpwrvgnd|__fill|__decap} [$master getName]] } {
    continue
  }
  incr cells
  set area [expr $area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]]
}
puts "cells = $cells"
puts [format "area_um2 = %.0f" $area]

# flow power estimate at the sdc clock, default activity
foreach corner {slow fast} {
  puts [format "power_${corner}_mw = %.3f" [expr 1e3 * [lindex [sta::design_power [sta::find_scene $corner]] 3]]]
}
