# staircase.tcl: the code error of breve-telemetry's whole-converter staircase
# staircase.dat (bench/staircase.sp): EOC, DOUT0..DOUT9, VIN, VCM. Conversion 0 is the warm-up at the last level,
# 2k-1 and 2k are at level k; each word read 2 ns after EOC rises, every bit a clean logic level.
source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] levels.tcl]

namespace eval ::breve::staircase {
    variable nvec 13          ;# eoc, dout0..dout9, vin, vcm
    variable read_delay 2e-9  ;# after EOC's rising edge
}

# The code expected of conversion n (0..12).
proc ::breve::staircase::expected {n} {
    set levels $::breve::levels
    if {$n == 0} { return [lindex $levels end] }
    return [lindex $levels [expr {($n - 1) / 2}]]
}

# A record's columns and its words: a dict of cols ({time eoc dout0..dout9 vin vcm}) and words (one {t_eoc code} a
# conversion). Errors unless it holds count conversions: by default the staircase's 13; bench/nyquist.sp, whose
# record has the same columns, writes 9.
proc ::breve::staircase::record {path vdd {count {}}} {
    variable nvec
    variable read_delay
    set cols [::breve::wave::read_wrdata $path $nvec]
    set t [lindex $cols 0]
    set eoc [::breve::wave::crossings $t [lindex $cols 1] [expr {$vdd / 2.0}] rise]
    set want [expr {$count eq "" ? 2 * [llength $::breve::levels] + 1 : $count}]
    if {[llength $eoc] != $want} { error "$path: [llength $eoc] conversions ended where $want were expected" }
    set words {}
    foreach x $eoc {
        lappend words [list $x [::breve::wave::word_at $t [lrange $cols 2 11] [expr {$x + $read_delay}] $vdd]]
    }
    return [dict create cols $cols words $words]
}

# The staircase's rows from its words (the first 13 of a record): a list of {n code expected error}.
proc ::breve::staircase::rows {words} {
    set rows {}
    set n 0
    foreach w [lrange $words 0 [expr {2 * [llength $::breve::levels]}]] {
        set code [lindex $w 1]
        set exp [expected $n]
        lappend rows [list $n $code $exp [expr {abs($code - $exp)}]]
        incr n
    }
    return $rows
}

# Score a record: returns a list of {n code expected error} for the 13 conversions.
proc ::breve::staircase::score {path vdd} {
    rows [dict get [record $path $vdd] words]
}
