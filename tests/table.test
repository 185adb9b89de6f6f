# Tests of the tables of make typ, make corners and make wake (meas/table.tcl) on the staircase and wake records in
# tests/cases/ (tests/cases/make_cases.tcl), each put in a run folder laid out as signoff sim leaves it.
package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas table.tcl]

# A signoff sim output folder holding one run of bench, its record taken from case; vdd "" writes no deck.
proc folder {bench case {vdd 1.2} {run typ_1v20_27}} {
    set top [makeDirectory table_$bench]
    file delete -force [file join $top spec]
    set dir [file join $top spec $bench $run]
    file mkdir $dir
    file copy [file join $::here cases ${bench}_$case.dat] [file join $dir $bench.dat]
    if {$vdd ne ""} {
        set f [open [file join $dir deck.sp] w]
        puts $f "* deck\n.param vdd=$vdd\n.tran 20p 1u"
        close $f
    }
    return $top
}
proc cli {args} {
    catch {exec tclsh [file join $::here .. meas table.tcl] {*}$args 2>@1} out opts
    list [dict get $opts -code] $out
}

test table-1.1 {the ideal staircase: 96 MHz, every error 0, each level its code} -body {
    set tab [::breve::table::staircase [file join $here cases staircase_ideal.dat] 1.2]
    list [expr {abs([dict get $tab fclk] / 96e6 - 1) < 1e-3}] \
        [lmap r [dict get $tab rows] { lindex $r 4 }] [lmap r [dict get $tab rows] { expr {[lindex $r 1] == [lindex $r 3]} }]
} -result {1 {0 0 0 0 0 0 0 0 0 0 0 0 0} {1 1 1 1 1 1 1 1 1 1 1 1 1}}

test table-1.2 {one code one LSB high: its row reads +1, and the largest error 1 LSB} -body {
    lassign [cli staircase [folder staircase one_lsb]] code out
    list $code [regexp -inline -line {^ +5 +513 +\S+ +514 +\+1 .*$} $out] [regexp -inline {largest error: \d+ LSB} $out]
} -result {0 {{         5           513     0.41667   514           +1  first after a step}} {{largest error: 1 LSB}}}

test table-1.3 {VIN is read at the pin, over VDD} -body {
    set tab [::breve::table::staircase [file join $here cases staircase_ideal.dat] 1.0]
    format %.3f [lindex [dict get $tab rows] 0 2]
} -result 0.500

test table-1.4 {the warm-up word's error is signed: 3 LSB low reads -3} -body {
    lindex [dict get [::breve::table::staircase [file join $here cases staircase_warmup_off.dat] 1.2] rows] 0 4
} -result -3

test table-2.1 {wake: four held conversions without a word, then four flagged, errors from the settled word} -body {
    set tab [::breve::table::wake [file join $here cases wake_two_lsb.dat] 1.2]
    list [lmap r [dict get $tab rows] { lindex $r 2 }] [lmap r [dict get $tab rows] { lindex $r 3 }] \
        [lmap r [dict get $tab rows] { lindex $r 4 }]
} -result {{0 0 0 0 1 1 1 1} {- - - - 1021 1023 1022 1023} {- - - - -2 0 -1 0}}

test table-2.2 {wake: each conversion 12 periods after the last, the first flagged 61.25 periods after release} -body {
    set tab [::breve::table::wake [file join $here cases wake_ideal.dat] 1.2]
    lmap r [dict get $tab rows] { format %.2f [expr {[lindex $r 1] * 96e-3}] }
} -result {13.25 25.25 37.25 49.25 61.25 73.25 85.25 97.25}

test table-2.3 {wake through the command line: a table with the EOC column} -body {
    lassign [cli wake [folder wake ideal]] code out
    list $code [llength [regexp -all -inline -line {^ +\d+ +[0-9.]+ +1 +1023 +\+0$} $out]] \
        [llength [regexp -all -inline {no word} $out]]
} -result {0 4 4}

test table-3.1 {a run folder without its deck's vdd fails} -body {
    lindex [cli staircase [folder staircase ideal ""]] 0
} -result 1

test table-3.2 {a folder without runs of the bench fails} -body {
    lindex [cli wake [folder staircase ideal]] 0
} -result 1

test table-3.3 {a garbled record fails} -body {
    lindex [cli staircase [folder staircase garbled]] 0
} -result 1

test table-3.4 {a record with missing conversions fails} -body {
    lindex [cli staircase [folder staircase eleven]] 0
} -result 1

test table-3.5 {a bench other than staircase or wake fails} -body {
    lindex [cli model [folder staircase ideal]] 0
} -result 1

test table-3.6 {EOC edges not evenly spaced fail} -body {
    ::breve::table::period {0 125e-9 260e-9}
} -returnCodes error -match glob -result {EOC edges not evenly spaced*}

test table-3.7 {a wake record with too few flagged words fails} -body {
    lindex [cli wake [folder wake two_words]] 0
} -result 1

cleanupTests
