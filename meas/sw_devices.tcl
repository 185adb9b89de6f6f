# sw_devices.tcl: a cell's MOS devices and inner nodes, as ngspice control variables for a bench's saves
# The netlist that the run simulates (cells.spice in the run's folder, else $SIGNOFF_NETLIST) is read, so the
# schematic's devices or the extracted fingers are named as they run. Writes OUT, which the deck sources:
# swn (the sg13_lv_nmos devices), swp (the sg13_lv_pmos devices) and swnodes (the inner nodes).
# Usage (from a deck's .control): shell tclsh $ROOT/meas/sw_devices.tcl CELL OUT, then source OUT
source [file join [file dirname [info script]] dev_volts.tcl]

lassign $argv cell out
if {$out eq ""} { puts stderr "usage: sw_devices.tcl CELL OUT"; exit 1 }
set netlist cells.spice
if {![file readable $netlist] && [info exists ::env(SIGNOFF_NETLIST)]} { set netlist $::env(SIGNOFF_NETLIST) }
if {[catch {::breve::devv::devices $netlist $cell} result]} { puts stderr "sw_devices: $result"; exit 1 }
lassign $result ports devs
set kinds {n {} p {}}
set nodes {}
foreach d $devs {
    dict lappend kinds [string index [lindex $d 5] end-3] [lindex $d 0]
    foreach node [lrange $d 1 4] { if {$node ni $ports} { lappend nodes $node } }
}
set f [open $out w]
# A file of control lines alone loads an empty circuit of its own: remcirc drops it, so the variables are set
# while the bench's circuit is the current one again.
puts $f "* $cell's MOS devices and inner nodes in $netlist\n.control\nremcirc"
foreach {var list} [list swn [dict get $kinds n] swp [dict get $kinds p] swnodes [lsort -unique $nodes]] {
    puts $f "set $var = ( $list )"
}
puts $f ".endc"
close $f
