# Generated test records: tests/cases/model_*.dat are written by this script.
# Generator of the code records of the real-number model's measurements (meas/codes.tcl, sndr.tcl):
#   tclsh tests/cases/make_model_cases.tcl
# Each record is "<n> <code>" a line, as the model writes it. Sourced by a test, the script only defines its
# procs (::breve::cases::sine, ::breve::cases::ramp, ::breve::cases::write) and writes nothing.
namespace eval ::breve::cases {
    variable pi [expr {acos(-1.0)}]
}

# n codes of an ideal nbits quantiser (code = floor(x), clipped to 0..2^nbits-1) on the sine
# 2^(nbits-1) + amp sin(2 pi cycles i / n + phase); harmonics, a list of order and amplitude (of amp) pairs,
# adds amp * a_k sin(k (2 pi cycles i / n + phase)) for each.
proc ::breve::cases::sine {n cycles amp phase {nbits 10} {harmonics {}}} {
    variable pi
    set mid [expr {2.0 ** ($nbits - 1)}]
    set top [expr {(1 << $nbits) - 1}]
    set codes {}
    for {set i 0} {$i < $n} {incr i} {
        set a [expr {2.0 * $pi * $cycles * $i / $n + $phase}]
        set y [expr {sin($a)}]
        foreach {k ak} $harmonics { set y [expr {$y + $ak * sin($k * $a)}] }
        lappend codes [expr {min($top, max(0, int(floor($mid + $amp * $y))))}]
    }
    return $codes
}

# The codes of a slow ramp from x0 to x1 LSB in steps of step LSB through a quantiser whose transition k
# (from code k-1 to k, k = 1..2^nbits-1) lies at lindex $transitions k-1.
proc ::breve::cases::ramp {transitions x0 x1 step} {
    set codes {}
    set code 0
    set nt [llength $transitions]
    for {set i 0} {[set x [expr {$x0 + $i * $step}]] <= $x1} {incr i} {
        while {$code < $nt && $x >= [lindex $transitions $code]} { incr code }
        lappend codes $code
    }
    return $codes
}

# Transitions of an ideal quantiser (k at k LSB), with code wide twice as wide or code gone missing.
proc ::breve::cases::transitions {nbits {wide -1} {gone -1}} {
    set t {}
    for {set k 1} {$k < (1 << $nbits)} {incr k} {
        set x $k
        if {$wide >= 0 && $k > $wide} { incr x }
        if {$gone >= 0 && $k > $gone} { incr x -1 }
        lappend t $x
    }
    return $t
}

# Write codes to path as a model record under the comment lines of header.
proc ::breve::cases::write {path codes {header {}}} {
    set f [open $path w]
    foreach line $header { puts $f "# $line" }
    set n 0
    foreach c $codes { puts $f "$n $c"; incr n }
    close $f
}

# Write text to path as it stands.
proc ::breve::cases::write_text {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    namespace eval ::breve::cases {
        variable here [file dirname [info script]]
        proc case {name} { variable here; file join $here model_$name.dat }
        write [case sine_ideal] [sine 1024 511 511.9 0.1] \
            {{ideal 10-bit quantiser, 1024 points, 511 cycles, amplitude 511.9 LSB, phase 0.1 rad}}
        write [case sine_noncoherent] [sine 1024 511.3 511.9 0.1] \
            {{ideal 10-bit quantiser, 1024 points, 511.3 cycles: not coherent}}
        write [case sine_short] [sine 512 255 511.9 0.1] {{ideal 10-bit quantiser, 512 points, 255 cycles: too short}}
        write [case sine_1536] [sine 1536 511 511.9 0.1] \
            {{ideal 10-bit quantiser, 1536 points, 511 cycles: no power of two}}
        write_text [case empty] ""
        write_text [case comments_only] "# a record with no word\n\n# none\n"
        write_text [case comments] "# comments and blank lines are skipped\n0 17\n\n# between words\n1 1023\n   \n2 0\n"
        write_text [case garbled] "0 512\n1 51x\n2 514\n"
        write_text [case out_of_range] "0 1022\n1 1023\n2 1024\n"
        write_text [case negative] "0 1\n1 -1\n"
        write_text [case out_of_sequence] "0 5\n1 6\n3 7\n"
        write_text [case restart] "0 5\n1 6\n0 7\n"
        write_text [case three_words] "0 5\n1 6 7\n"
        write_text [case hex] "0 5\n1 0x10\n"
    }
}
