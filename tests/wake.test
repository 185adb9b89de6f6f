# Tests of the wake post (meas/wake_post.tcl) on the records in tests/cases/, written by
# tests/cases/make_cases.tcl: PD falls at 4.25 T and the logic flags the words of conversions 4..7.
package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
proc post {name} {
    catch {exec env SIGNOFF_VDD=1.2 tclsh [file join $::here .. meas wake_post.tcl] \
        [file join $::here cases wake_$name.dat] 2>@1} out opts
    list [dict get $opts -code] $out
}
proc figure {name out} { expr {[regexp "$name = (\\S+)" $out -> v] ? $v : "none"} }

test wake-1.1 {every flagged word right: no bad word, t_wake_ns to the first flagged word (61.25 T)} -body {
    lassign [post ideal] code out
    list $code [figure bad_words $out] [expr {abs([figure t_wake_ns $out] - 61.25e3 / 96.0) < 1.0}]
} -result {0 0 1}

test wake-1.2 {words within 2 LSB of the settled code are good} -body {
    lassign [post two_lsb] code out
    list $code [figure bad_words $out]
} -result {0 0}

test wake-2.1 {a wrong first flagged word raises bad_words and voids t_wake_ns} -body {
    lassign [post first_bad] code out
    list $code [figure bad_words $out] [figure t_wake_ns $out]
} -result {0 1 none}

test wake-2.2 {a wrong later flagged word raises bad_words too} -body {
    lassign [post late_bad] code out
    list $code [figure bad_words $out] [figure t_wake_ns $out]
} -result {0 1 none}

test wake-2.3 {the logic before R11: a wrong word flagged first, good ones after, is caught} -body {
    lassign [post all_flagged] code out
    list $code [figure bad_words $out] [regexp {code +920, -103 LSB from the settled code  \(bad\)} $out]
} -result {0 1 1}

test wake-3.1 {no EOC after release fails} -body {
    post no_eoc
} -match glob -result {1 *no word flagged by EOC after PD release*}

test wake-3.2 {too few flagged words to judge settling fails} -body {
    post two_words
} -match glob -result {1 *only 2 words flagged after PD release*}

test wake-3.3 {a missing record fails} -body {
    lindex [post none] 0
} -result 1

test wake-3.4 {without SIGNOFF_VDD the post fails} -body {
    catch {exec env -u SIGNOFF_VDD tclsh [file join $::here .. meas wake_post.tcl] \
        [file join $::here cases wake_ideal.dat] 2>@1}
} -result 1

cleanupTests
