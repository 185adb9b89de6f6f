# Generated test records: tests/cases/staircase_*.dat, comp_decision_*.dat and wake_*.dat are written by this script.
# Generator of the staircase, comparator decision and wake test records in tests/cases/:
#   tclsh tests/cases/make_cases.tcl
# Each record is what bench/staircase.sp writes with wrdata: 13 vectors (EOC, DOUT0..9, VIN, VCM), each as
# time-value pairs. The converter is ideal here: conversion n ends at 14.5 + 12 n clock periods.
source [file join [file dirname [info script]] .. .. meas levels.tcl]
set here [file dirname [info script]]
set vdd 1.2
set T [expr {1.0 / 96e6}]

proc expected {n} {
    set levels $::breve::levels
    if {$n == 0} { return [lindex $levels end] }
    return [lindex $levels [expr {($n - 1) / 2}]]
}

# rows: one every 0.5 ns; EOC high for one period after each conversion; DOUT changes with EOC's rise.
proc record {path {offset_code {}} {stop_after 13} {garble_row -1} {mid_bit -1}} {
    global vdd T
    set f [open $path w]
    set row 0
    for {set i 0} {$i < 159 * 4} {incr i} {
        set x [expr {$i * $T / 4.0}]
        set n [expr {int(floor(($x / $T - 14.5) / 12))}]
        set code 0
        if {$n >= 0} {
            set n [expr {min($n, $stop_after - 1)}]
            set code [expected $n]
            if {$offset_code ne "" && $n == [lindex $offset_code 0]} { incr code [lindex $offset_code 1] }
        }
        set since [expr {$x / $T - 14.5 - 12 * max($n, 0)}]
        set eoc [expr {($n >= 0 && $n < $stop_after && $since >= 0 && $since < 1 && \
                        ($n < $stop_after - 1 || $stop_after == 13)) ? $vdd : 0.0}]
        set words [list $x $eoc]
        for {set b 0} {$b < 10} {incr b} {
            set v [expr {($code >> $b) & 1 ? $vdd : 0.0}]
            if {$b == $mid_bit && $n == 3} { set v [expr {$vdd / 2}] }
            lappend words $x $v
        }
        lappend words $x 0.5 $x 0.48
        if {$row == $garble_row} { lset words 5 "garbled" }
        puts $f [join [lmap w $words {expr {[string is double -strict $w] ? [format %.6g $w] : $w}}] " "]
        incr row
    }
    close $f
}

record [file join $here staircase_ideal.dat]
record [file join $here staircase_one_lsb.dat] {5 1}
record [file join $here staircase_eleven.dat] {} 12
record [file join $here staircase_garbled.dat] {} 13 300
record [file join $here staircase_mid_bit.dat] {} 13 -1 4
record [file join $here staircase_warmup_off.dat] {0 -3}

# Comparator decision records (bench/comp_decision.sp writes v(clkc) v(cmp)): CLK falls at (k + 1/2) T and CMP
# answers after a delay d, rising in even cycles and falling in odd ones. Variants: a missing decision in
# cycle 14, and CMP changing 0.2 ns before its clock edge in cycle 6 (swapped edges).
proc comp_record {path {missing -1} {early -1}} {
    global vdd T
    set f [open $path w]
    set d 1.2e-9
    set n 24
    for {set i 0} {$i < $n * 40} {incr i} {
        set x [expr {$i * $T / 40.0}]
        set phase [expr {fmod($x / $T, 1.0)}]
        set clk [expr {$phase < 0.5 ? $vdd : 0.0}]
        # the cycle whose decision is the latest at time x
        set k [expr {int(floor(($x - $d) / $T - 0.5))}]
        if {$early >= 0 && $x >= ($early + 0.5) * $T - 0.2e-9 && $k < $early} { set k $early }
        if {$k == $missing} { incr k -1 }
        set cmp [expr {$k >= 0 && $k % 2 == 0 ? $vdd : 0.0}]
        puts $f [format "%.6g %.6g %.6g %.6g" $x $clk $x $cmp]
    }
    close $f
}
comp_record [file join $here comp_decision_ideal.dat]
comp_record [file join $here comp_decision_missing.dat] 14
comp_record [file join $here comp_decision_swapped.dat] -1 6

# Wake records (bench/wake.sp writes v(pd) v(eoc) v(dout0..9) v(xdut.vcm)): PD falls at 4.25 T; each entry of
# words is {k code}, a word flagged by EOC at the end of conversion k after release, at (5.5 + 12 (k + 1)) T,
# EOC high for one period, DOUT holding the word from EOC's rise. Rows every T/4; the record ends at 103.25 T.
# The logic flags conversions 4..7 (the four before them sample while the VCM boost runs).
proc wake_record {path words} {
    global vdd T
    set f [open $path w]
    set trel [expr {4.25 * $T}]
    for {set i 0} {$i <= 413} {incr i} {
        set x [expr {$i * $T / 4.0}]
        set pd [expr {$x < $trel ? $vdd : 0.0}]
        set eoc 0.0
        set code 0
        foreach w $words {
            lassign $w k c
            set te [expr {(5.5 + 12 * ($k + 1)) * $T}]
            if {$x >= $te} { set code $c }
            if {$x >= $te && $x < $te + $T} { set eoc $vdd }
        }
        set vcm [expr {$x < $trel ? 0.0 : 0.48 * (1 - exp(-($x - $trel) / 100e-9))}]
        set row [list $x $pd $x $eoc]
        for {set b 0} {$b < 10} {incr b} { lappend row $x [expr {($code >> $b) & 1 ? $vdd : 0.0}] }
        lappend row $x $vcm
        puts $f [join [lmap w $row {format %.6g $w}] " "]
    }
    close $f
}
wake_record [file join $here wake_ideal.dat] {{4 1023} {5 1023} {6 1023} {7 1023}}
wake_record [file join $here wake_first_bad.dat] {{4 1015} {5 1023} {6 1023} {7 1023}}
wake_record [file join $here wake_late_bad.dat] {{4 1023} {5 1023} {6 1020} {7 1023}}
wake_record [file join $here wake_two_lsb.dat] {{4 1021} {5 1023} {6 1022} {7 1023}}
wake_record [file join $here wake_all_flagged.dat] {{0 920} {1 1023} {2 1023} {3 1023} {4 1023} {5 1023} {6 1023} {7 1023}}
wake_record [file join $here wake_no_eoc.dat] {}
wake_record [file join $here wake_two_words.dat] {{6 0} {7 0}}
