# table.tcl: the tables of make typ, make corners and make wake, read from the records of a signoff sim run
# Usage: tclsh meas/table.tcl staircase|wake FOLDER   (FOLDER: signoff sim's --out, build/signoff/breve by default)
# Each run of the bench (FOLDER/spec/BENCH/RUN/) gives one table: its clock rate from its own EOC edges (12 periods a
# conversion), VDD from the .param vdd line of the deck that signoff wrote there.
source [file join [file dirname [info script]] staircase.tcl]
source [file join [file dirname [info script]] wake_post.tcl]

namespace eval ::breve::table {
    variable cycles 12       ;# clock periods a conversion
    variable to_sample 10    ;# EOC rises 10 periods after the conversion's sampling edge (cycles 2..11)
}

# VDD of a run: the `.param vdd=...` line of a deck or header in its folder.
proc ::breve::table::vdd {run} {
    foreach path [lsort [glob -nocomplain -directory $run -type f *.sp *.spice *.cir]] {
        set f [open $path r]
        set text [read $f]
        close $f
        if {[regexp -line -nocase {^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$} $text -> v]} { return $v }
    }
    error "$run: no deck with a `.param vdd=` line"
}

# The clock period from EOC's rising edges (ends, s): their mean spacing over `cycles`; errors on fewer than two
# edges or on spacings that differ by more than 1%.
proc ::breve::table::period {ends} {
    variable cycles
    if {[llength $ends] < 2} { error "[llength $ends] conversion(s): no clock period" }
    set d [lmap a [lrange $ends 0 end-1] b [lrange $ends 1 end] { expr {$b - $a} }]
    set mean [expr {([lindex $ends end] - [lindex $ends 0]) / ([llength $ends] - 1)}]
    foreach x $d {
        if {abs($x - $mean) > 0.01 * $mean} { error "EOC edges not evenly spaced: [format %.3g $x] s against [format %.3g $mean] s" }
    }
    return [expr {$mean / $cycles}]
}

# A staircase record's table: a dict of fclk (Hz) and rows {n level vin_vref code error note}; vin_vref is VIN at
# the pin 10 periods before EOC rises (the sampling edge plus the logic's clock-to-output), over vdd.
proc ::breve::table::staircase {path vdd} {
    variable to_sample
    set rec [::breve::staircase::record $path $vdd]
    set ends [lmap w [dict get $rec words] { lindex $w 0 }]
    set tclk [period $ends]
    set t [lindex [dict get $rec cols] 0]
    set vin [lindex [dict get $rec cols] 12]
    set rows {}
    foreach r [::breve::staircase::rows [dict get $rec words]] te $ends {
        lassign $r n code exp err
        set v [::breve::wave::value_at $t $vin [expr {$te - $to_sample * $tclk}]]
        set note [expr {$n == 0 ? "warm-up" : ($n % 2 ? "first after a step" : "")}]
        lappend rows [list $n $exp [expr {$v / $vdd}] $code [expr {$code - $exp}] $note]
    }
    return [dict create fclk [expr {1.0 / $tclk}] rows $rows]
}

# A wake record's table: a dict of fclk and rows {k t_ns eoc code error}, one a conversion after PD release. Flagged
# words (eoc 1) at their EOC edges, code and error from the settled word; the held conversions before the first
# (eoc 0, no word) at the same 12-period grid, back to the first that can end after release.
proc ::breve::table::wake {path vdd} {
    variable cycles
    set r [::breve::wake::score $path $vdd]
    set ends [dict get $r ends]
    set release [dict get $r release]
    set tclk [period $ends]
    set held {}
    for {set x [expr {[lindex $ends 0] - $cycles * $tclk}]} {$x >= $release + $cycles * $tclk} \
        {set x [expr {$x - $cycles * $tclk}]} {
        set held [linsert $held 0 $x]
    }
    set rows {}
    set k 1
    foreach x $held {
        lappend rows [list $k [expr {($x - $release) * 1e9}] 0 - -]
        incr k
    }
    foreach x $ends code [dict get $r codes] {
        lappend rows [list $k [expr {($x - $release) * 1e9}] 1 $code [expr {$code - [dict get $r settled]}]]
        incr k
    }
    return [dict create fclk [expr {1.0 / $tclk}] rows $rows]
}

# The printed table of one run (lines).
proc ::breve::table::format_staircase {name tab} {
    set out [list [format "%s: staircase at %.0f MHz (%.2f MS/s)" $name [expr {[dict get $tab fclk] / 1e6}] \
        [expr {[dict get $tab fclk] / 12e6}]]]
    lappend out "conversion  level (code)  VIN (VREF)  code  error (LSB)"
    foreach row [dict get $tab rows] {
        lassign $row n level v code err note
        lappend out [string trimright [format "%10d  %12d  %10.5f  %4d  %+11d  %s" $n $level $v $code $err $note]]
    }
    lappend out "largest error: [tcl::mathfunc::max {*}[lmap row [dict get $tab rows] { expr {abs([lindex $row 4])} }]] LSB"
    return $out
}

proc ::breve::table::format_wake {name tab} {
    set out [list [format "%s: wake at %.0f MHz; error from the settled (last flagged) word" $name \
        [expr {[dict get $tab fclk] / 1e6}]]]
    lappend out "conversion  after release (ns)  EOC  code  error (LSB)"
    foreach row [dict get $tab rows] {
        lassign $row k t eoc code err
        if {$eoc} {
            lappend out [format "%10d  %18.1f  %3d  %4d  %+11d" $k $t $eoc $code $err]
        } else {
            lappend out [format "%10d  %18.1f  %3d  %4s  %11s  (held while VCM boosts: no word)" $k $t $eoc - -]
        }
    }
    return $out
}

# Every run of bench (staircase or wake) under folder: the tables, each after a blank line. Errors when there is none.
proc ::breve::table::runs {bench folder} {
    if {$bench ni {staircase wake}} { error "bench '$bench' is neither staircase nor wake" }
    set runs [lsort [glob -nocomplain -directory [file join $folder spec $bench] -type d *]]
    if {[llength $runs] == 0} { error "no run of $bench under [file join $folder spec $bench]" }
    set out {}
    foreach run $runs {
        set tab [$bench [file join $run $bench.dat] [vdd $run]]
        lappend out "" {*}[format_$bench [file tail $run] $tab]
    }
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} { puts stderr "usage: tclsh meas/table.tcl staircase|wake FOLDER"; exit 2 }
    if {[catch {::breve::table::runs {*}$argv} lines]} { puts stderr "table: $lines"; exit 1 }
    puts [join $lines \n]
}
