# Tests of meas/dev_volts.tcl: the largest voltage between a cell's MOS terminals (design review R14), and the largest
# drain-source voltage of a conducting device (R16), on the cell and records in tests/cases/devv_*; and of
# meas/sw_devices.tcl, the device list that bench/sw_in_track.sp saves.
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. meas dev_volts.tcl]

set here [file dirname [file normalize [info script]]]
set tmp [makeDirectory devv_tmp]
proc write {name text} { set p [file join $::tmp $name]; set f [open $p w]; puts -nonewline $f $text; close $f; return $p }
proc case {name} { file join $::here cases $name }

# A two-device cell: an NMOS A-n1-VSS gated by G, a PMOS n1 to VDD gated by G.
set net [case devv_cell.spice]
# At t = 1 ns the NMOS sees VGS = 1.7 - 0.2 = 1.5 V and VGD = 1.7 V; the PMOS's drain n1 to VDD is 1.0 V.
set rec [write ok.dat " time p_a p_g p_vdd p_vss n_n1\n 0 0 0 1.2 0 0\n 1e-9 0 1.7 1.2 0 0.2\n"]

test devv-1.1 {the netlist's MOS devices, continuation lines joined} -body {
    lindex [::breve::devv::devices $net tc] 1
} -result {{xn1 a g n1 vss sg13_lv_nmos} {xp1 n1 g vdd vdd sg13_lv_pmos}}

test devv-1.2 {the worst pair is the NMOS's gate to drain} -body {
    lassign [::breve::devv::devices $net tc] ports devs
    lindex [::breve::devv::worst [::breve::wave::read_named $rec] $ports $devs] 0
} -result {1.7 xn1 gd}

test devv-1.3 {a node missing from the record fails} -body {
    lassign [::breve::devv::devices $net tc] ports devs
    ::breve::devv::worst [::breve::wave::read_named [write nonode.dat " time p_a p_g p_vdd p_vss\n 0 0 0 1.2 0\n 1e-9 0 1 1.2 0\n"]] $ports $devs
} -returnCodes error -match glob -result {node n1 of the cell is not in the record*}

test devv-1.4 {a cell not in the netlist fails} -body {
    ::breve::devv::devices $net nocell
} -returnCodes error -match glob -result {*no subcircuit nocell}

test devv-1.5 {a missing netlist fails} -body {
    ::breve::devv::devices [file join $tmp none.spice] tc
} -returnCodes error -match glob -result {no netlist*}

test devv-2.1 {a record without a header of names fails} -body {
    ::breve::wave::read_named [write nohead.dat " 0 0 0\n 1e-9 1 1\n"]
} -returnCodes error -match glob -result {*no header of vector names*}

test devv-2.2 {a garbled number fails} -body {
    ::breve::wave::read_named [write garbled.dat " time a\n 0 0\n 1e-9 x\n"]
} -returnCodes error -match glob -result {*'x' is not a number}

test devv-2.3 {a cut-off row fails} -body {
    ::breve::wave::read_named [write short.dat " time a b\n 0 0 0\n 1e-9 1\n"]
} -returnCodes error -match glob -result {*2 numbers where 3 were expected}

test devv-2.5 {a named record whose time runs backwards fails} -body {
    ::breve::wave::read_named [write back.dat " time a\n 0 0\n 2e-9 1\n 1e-9 1\n"]
} -returnCodes error -match glob -result {*time runs backwards at 1e-9}

test devv-2.4 {a missing record fails} -body {
    ::breve::wave::read_named [file join $tmp none.dat]
} -returnCodes error -match glob -result {no waveform file*}

# devv_on.dat: at 1 ns the NMOS has 1.25 V across it at 0.5 uA (off), the PMOS 0.95 V at -20 uA; at 2 ns the NMOS
# 0.8 V at 3 uA, the PMOS 1.1 V at exactly 1 uA (not above it).
proc on {name args} {
    lassign [::breve::devv::devices $::net tc] ports devs
    set r [::breve::devv::vds_on [::breve::wave::read_named [case $name]] $ports $devs {*}$args]
    list [format %.4f [lindex $r 0]] [lindex $r 1] [lindex $r 2]
}

test devv-3.1 {the largest VDS while conducting: the PMOS's, a PMOS current counted by its size} -body {
    on devv_on.dat
} -result {0.9500 xp1 1e-9}

test devv-3.2 {a current of exactly 1 uA is not conduction; a lower threshold takes the NMOS's 1.25 V} -body {
    list [on devv_on.dat] [on devv_on.dat 4e-7]
} -result {{0.9500 xp1 1e-9} {1.2500 xn1 1e-9}}

test devv-3.3 {a device's drain current missing from the record fails} -body {
    on devv_no_current.dat
} -returnCodes error -result {device xp1 has no drain current in the record (as i_xp1)}

test devv-3.4 {a record in which no device conducts fails, never reads zero} -body {
    on devv_never_on.dat
} -returnCodes error -match glob -result {no device conducts more than 1e-6 A*}

test devv-3.5 {the post prints vds_on_max_v beside vdev_max_v} -body {
    exec tclsh [file join $here .. meas dev_volts.tcl] $net tc [case devv_on.dat]
} -match glob -result {*vdev_max_v = 1.5000*vds_on_max_v = 0.9500}

test devv-3.6 {the post exits non-zero on a missing current} -body {
    exec tclsh [file join $here .. meas dev_volts.tcl] $net tc [case devv_no_current.dat]
} -returnCodes error -match glob -result {*device xp1 has no drain current*}

# meas/sw_devices.tcl: the deck's device and node lists, from the netlist that runs (here $SIGNOFF_NETLIST, no
# cells.spice in the folder).
test devv-4.1 {sw_devices writes the NMOS, the PMOS and the inner nodes as control variables} -body {
    set out [file join $tmp devs.cir]
    set wd [pwd]
    cd $tmp
    set env(SIGNOFF_NETLIST) $net
    exec tclsh [file join $here .. meas sw_devices.tcl] tc $out
    unset env(SIGNOFF_NETLIST)
    cd $wd
    lrange [split [string trim [read [set f [open $out]]]] \n] 2 end
} -cleanup { close $f } -result {remcirc {set swn = ( xn1 )} {set swp = ( xp1 )} {set swnodes = ( n1 )} .endc}

test devv-4.2 {sw_devices exits non-zero when the cell is not in the netlist} -body {
    set env(SIGNOFF_NETLIST) $net
    exec tclsh [file join $here .. meas sw_devices.tcl] nosuch [file join $tmp x.cir]
} -cleanup { unset env(SIGNOFF_NETLIST) } -returnCodes error -match glob -result {*no subcircuit nosuch*}

cleanupTests
