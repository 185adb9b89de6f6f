# sar_ctrl: figures of the routed block
# Reads the flow's 6_final.odb and 6_final.spef (OpenRCX), times them at the slow and fast kit corners with
# flow/sar_ctrl.sdc (propagated clock, 5% derate), and counts the detailed router's DRC report and the
# antenna check. Prints `name = number`; anything missing or unread exits 1.
proc fail { msg } {
  puts stderr "figures.tcl: $msg"
  exit 1
}
proc need { path } {
  if { ![file readable $path] } { fail "missing $path" }
  return $path
}
set res $::env(RESULTS_DIR)
set rep $::env(REPORTS_DIR)
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Slow and fast corners, the flow's own
define_corners slow fast
read_liberty -corner slow [need $lib/sg13g2_stdcell_slow_1p08V_125C.lib]
read_liberty -corner fast [need $lib/sg13g2_stdcell_fast_1p32V_m40C.lib]
read_db [need $res/6_final.odb]
# the SDC before the parasitics, with the tree built
set ::clock_tree_built 1
read_sdc [need $::env(BREVE_ROOT)/flow/sar_ctrl.sdc]
read_spef [need $res/6_final.spef]

# Slack: worst over both corners, every path group (registers, ports, recovery and removal)
proc worst { dir name } {
  set w ""
  foreach corner {slow fast} {
    # in the SDC's unit, ns
    set ns [sta::worst_slack -corner $corner -$dir]
    if { ![string is double -strict $ns] || abs($ns) > 1e6 } { fail "no $dir slack at $corner" }
    puts [format "%s_slack_%s_ns = %.4f" $name $corner $ns]
    if { $w eq "" || $ns < $w } { set w $ns }
  }
  return $w
}
set setup [worst max setup]
set hold [worst min hold]

# Detailed-route DRC: one "violation type" entry for each marker in the router's last report
set f [open [need $rep/5_route_drc.rpt]]
set drc [regexp -all -line {^\s*violation type:} [read $f]]
close $f
# Antennas: the routed block checked again here (the flow's report is a log without a count)
set ant [check_antennas]
if { ![string is integer -strict $ant] } { fail "check_antennas returned '$ant'" }

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set die [$block getDieArea]
set um2 [expr { double($dbu) * $dbu }]
set cells 0
set fill 0
foreach inst [$block getInsts] {
  if { [[$inst getMaster] isFiller] } { incr fill } else { incr cells }
}
if { $cells == 0 } { fail "no instances in 6_final.odb" }

check_setup -verbose
report_checks -path_delay max -group_path_count 12 -format end -corner slow
report_checks -path_delay min -group_path_count 12 -format end -corner fast
report_checks -path_delay max -corner slow -fields {slew cap fanout}

# Liberty's slew, capacitance and fanout limits (8 on IHP), both corners: printed beside, not in violations
# (the counts follow the report: the fanout count alone stops OpenROAD with signal 11)
report_check_types -max_slew -max_capacitance -max_fanout -violators
set elec [expr { [sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
  + [sta::max_fanout_violation_count] }]

puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts "drc_violations = $drc"
puts "antenna_violations = $ant"
puts "violations = [expr { $drc + $ant }]"
puts "electrical_violations = $elec"
puts [format "area_um2 = %.1f" [expr { [$core dx] * [$core dy] / $um2 }]]
puts [format "die_area_um2 = %.1f" [expr { [$die dx] * [$die dy] / $um2 }]]
puts [format "die_width_um = %.2f" [expr { [$die dx] / double($dbu) }]]
puts [format "die_height_um = %.2f" [expr { [$die dy] / double($dbu) }]]
puts "cells = $cells"
puts "fill_cells = $fill"
