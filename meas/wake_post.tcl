# wake_post.tcl: every word that EOC flags after PD release, against the settled (last flagged) word (R11)
# Prints bad_words (> 2 LSB off) and t_wake_ns, PD release to the first flagged word, only when none is bad.
# Usage: tclsh meas/wake_post.tcl [record]   (default $SIGNOFF_DIR/wake.dat; vdd from SIGNOFF_VDD)
source [file join [file dirname [info script]] wave.tcl]

namespace eval ::breve::wake {
    variable nvec 13          ;# pd, eoc, dout0..dout9, vcm
    variable read_delay 2e-9  ;# after EOC's rising edge
    variable tolerance 2      ;# LSB from the settled code
    variable min_words 3      ;# flagged words after release: the settled one and two before it
}

# Returns a dict: release (s), ends (EOC rises after release, s), codes, settled, bad (indices of bad words).
proc ::breve::wake::score {path vdd} {
    variable nvec
    variable read_delay
    variable tolerance
    variable min_words
    set cols [::breve::wave::read_wrdata $path $nvec]
    lassign $cols t pd eoc
    set release [::breve::wave::crossings $t $pd [expr {$vdd / 2.0}] fall]
    if {[llength $release] != 1} { error "$path: PD falls [llength $release] times, not once" }
    set release [lindex $release 0]
    set ends [lmap x [::breve::wave::crossings $t $eoc [expr {$vdd / 2.0}] rise] {
        expr {$x > $release ? $x : [continue]}
    }]
    if {[llength $ends] == 0} { error "$path: no word flagged by EOC after PD release" }
    if {[llength $ends] < $min_words} {
        error "$path: only [llength $ends] words flagged after PD release, $min_words needed to judge settling"
    }
    set codes [lmap x $ends { ::breve::wave::word_at $t [lrange $cols 3 12] [expr {$x + $read_delay}] $vdd }]
    set settled [lindex $codes end]
    set bad {}
    for {set i 0} {$i < [llength $codes]} {incr i} {
        if {abs([lindex $codes $i] - $settled) > $tolerance} { lappend bad $i }
    }
    return [dict create release $release ends $ends codes $codes settled $settled bad $bad]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SIGNOFF_VDD)]} { puts stderr "wake post: SIGNOFF_VDD is not set"; exit 1 }
    set path [expr {[llength $argv] ? [lindex $argv 0] : [file join $::env(SIGNOFF_DIR) wake.dat]}]
    if {[catch {::breve::wake::score $path $::env(SIGNOFF_VDD)} r]} { puts stderr "wake post: $r"; exit 1 }
    set codes [dict get $r codes]
    set settled [dict get $r settled]
    set bad [dict get $r bad]
    for {set i 0} {$i < [llength $codes]} {incr i} {
        set x [expr {([lindex [dict get $r ends] $i] - [dict get $r release]) * 1e9}]
        puts [format "flagged word %d, %.1f ns after release: code %4d, %+d LSB from the settled code%s" \
            [expr {$i + 1}] $x [lindex $codes $i] [expr {[lindex $codes $i] - $settled}] \
            [expr {$i in $bad ? "  (bad)" : ""}]]
    }
    puts "codes after release: $codes (settled: $settled)"
    puts "bad_words = [llength $bad]"
    # No t_wake_ns then: its row reads "not measured" and fails, while bad_words keeps its count.
    if {[llength $bad]} {
        puts "no t_wake_ns: [llength $bad] flagged word(s) more than 2 LSB from the settled code"
        exit 0
    }
    puts "t_wake_ns = [format %.1f [expr {([lindex [dict get $r ends] 0] - [dict get $r release]) * 1e9}]]"
}
