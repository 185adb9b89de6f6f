# Tests of the staircase post (meas/staircase.tcl, meas/staircase_post.tcl) on the records in tests/cases/,
# written by tests/cases/make_cases.tcl.
package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas staircase.tcl]
proc case {name} { file join $::here cases staircase_$name.dat }
proc post {name} {
    set env(SIGNOFF_VDD) 1.2
    catch {exec env SIGNOFF_VDD=1.2 tclsh [file join $::here .. meas staircase_post.tcl] [case $name] 2>@1} out opts
    list [dict get $opts -code] $out
}

test staircase-1.1 {an ideal record scores every code exact} -body {
    lmap row [::breve::staircase::score [case ideal] 1.2] { lindex $row 3 }
} -result {0 0 0 0 0 0 0 0 0 0 0 0 0}

test staircase-1.2 {one code one LSB off gives err_max_lsb = 1} -body {
    lassign [post one_lsb] code out
    list $code [regexp -inline {err_max_lsb = \S+} $out]
} -result {0 {{err_max_lsb = 1}}}

test staircase-1.3 {the codes of the ideal record are the levels} -body {
    lassign [post ideal] code out
    regexp -all -inline {code_\d+ = \d+} $out
} -result {{code_0 = 194} {code_1 = 6} {code_2 = 6} {code_3 = 1019} {code_4 = 1019} {code_5 = 513} {code_6 = 513} {code_7 = 423} {code_8 = 423} {code_9 = 682} {code_10 = 682} {code_11 = 194} {code_12 = 194}}

test staircase-1.4 {the warm-up word is scored: 3 LSB off gives err_max_lsb = 3} -body {
    lassign [post warmup_off] code out
    list $code [regexp -inline {code_0 = \S+} $out] [regexp -inline {err_max_lsb = \S+} $out]
} -result {0 {{code_0 = 191}} {{err_max_lsb = 3}}}

test staircase-2.1 {missing conversions fail} -body {
    lindex [post eleven] 0
} -result 1

test staircase-2.2 {a garbled record fails} -body {
    lindex [post garbled] 0
} -result 1

test staircase-2.3 {a bit between the rails fails} -body {
    post mid_bit
} -match glob -result {1 *DOUT4 is at 0.600 V*}

test staircase-2.4 {a missing record fails} -body {
    lindex [post none] 0
} -result 1

test staircase-2.5 {without SIGNOFF_VDD the post fails} -body {
    catch {exec env -u SIGNOFF_VDD tclsh [file join $::here .. meas staircase_post.tcl] [case ideal] 2>@1}
} -result 1

cleanupTests
