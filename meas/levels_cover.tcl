# levels_cover.tcl: the DAC wiring slips that the six staircase levels (meas/levels.tcl) leave uncaught
# An ideal SAR with each of the 20 stuck bits and 45 swapped pairs; caught where a level reads > 0.5 LSB off.
# Prints each missed fault and levels_missed = N. Usage: tclsh meas/levels_cover.tcl
source [file join [file dirname [info script]] levels.tcl]

namespace eval ::breve::cover { namespace export sar }

# An ideal SAR whose DAC bit j is driven by the command prefix drive, called as {*}$drive j trial.
proc ::breve::cover::sar {code drive} {
    set vin [expr {$code + 0.5}]
    set d 0
    for {set k 9} {$k >= 0} {incr k -1} {
        set trial [expr {$d | (1 << $k)}]
        set dac 0
        for {set j 0} {$j < 10} {incr j} {
            if {[{*}$drive $j $trial]} { incr dac [expr {1 << $j}] }
        }
        if {$vin > $dac} { set d $trial }
    }
    return $d
}
proc ::breve::cover::right {j d} { expr {($d >> $j) & 1} }
proc ::breve::cover::stuck {b v j d} { expr {$j == $b ? $v : ($d >> $j) & 1} }
proc ::breve::cover::swapped {a b j d} {
    set i [expr {$j == $a ? $b : $j == $b ? $a : $j}]
    expr {($d >> $i) & 1}
}
proc ::breve::cover::caught {drive levels} {
    foreach c $levels { if {abs([sar $c $drive] - $c) > 0.5} { return 1 } }
    return 0
}
# The faults of the DAC wiring that no level catches, by name (D3=1, D4<->D5).
proc ::breve::cover::missed {levels} {
    set missed {}
    for {set b 0} {$b < 10} {incr b} {
        foreach v {0 1} {
            if {![caught [list ::breve::cover::stuck $b $v] $levels]} { lappend missed "D$b=$v" }
        }
    }
    for {set a 0} {$a < 10} {incr a} {
        for {set b [expr {$a + 1}]} {$b < 10} {incr b} {
            if {![caught [list ::breve::cover::swapped $a $b] $levels]} { lappend missed "D$a<->D$b" }
        }
    }
    return $missed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set missed [::breve::cover::missed $::breve::levels]
    puts "levels: $::breve::levels"
    foreach m $missed { puts "missed: $m" }
    puts "levels_missed = [llength $missed]"
}
