# Tests of meas/linearity.tcl: DNL and INL from a ramp's code histogram, on ramps made by the procs of
# tests/cases/make_model_cases.tcl through an ideal quantiser and through ones with a wide or a missing code.
package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas linearity.tcl]
source [file join $here cases make_model_cases.tcl]
set tmp [makeDirectory linearity_tmp]

# A ramp from -1 to 1025 LSB in steps of 0.03 LSB (33 or 34 hits a code) through transitions t.
proc ramp_codes {t {x1 1025.0} {step 0.03}} { ::breve::cases::ramp $t -1.0 $x1 $step }
# The DNL and INL of code k (1..2^N-2) of result d.
proc at {d key k} { lindex [dict get $d $key] [expr {$k - 1}] }
proc within {x ref tol} { expr {abs($x - $ref) <= $tol} }

test linearity-1.1 {an ideal ramp: every DNL and INL within 0.05 LSB, no code missing} -body {
    set d [::breve::linearity::ramp [ramp_codes [::breve::cases::transitions 10]]]
    list [llength [dict get $d dnl]] [llength [dict get $d inl]] \
        [expr {max(-[dict get $d dnl_min], [dict get $d dnl_max]) < 0.05}] \
        [expr {max(-[dict get $d inl_min], [dict get $d inl_max]) < 0.05}] [dict get $d missing]
} -result {1022 1022 1 1 {}}

test linearity-1.2 {INL is 0 at both ends (codes 1 and 1022)} -body {
    set d [::breve::linearity::ramp [ramp_codes [::breve::cases::transitions 10 500]]]
    list [within [at $d inl 1] 0.0 1e-9] [within [at $d inl 1022] 0.0 1e-9]
} -result {1 1}

test linearity-1.3 {code 500 twice as wide: DNL +1 there alone, and an INL step of 1 LSB at it} -body {
    set d [::breve::linearity::ramp [ramp_codes [::breve::cases::transitions 10 500]]]
    set others [lreplace [dict get $d dnl] 499 499]
    list [within [at $d dnl 500] 1.0 0.05] [within [dict get $d dnl_max] [at $d dnl 500] 0.0] \
        [expr {max(-[tcl::mathfunc::min {*}$others], [tcl::mathfunc::max {*}$others]) < 0.05}] \
        [within [expr {[at $d inl 500] - [at $d inl 499]}] 1.0 0.05] [dict get $d missing]
} -result {1 1 1 1 {}}

test linearity-1.4 {code 700 missing: listed in missing, DNL -1 there, an INL step of -1 LSB at it} -body {
    set d [::breve::linearity::ramp [ramp_codes [::breve::cases::transitions 10 -1 700]]]
    list [dict get $d missing] [within [at $d dnl 700] -1.0 1e-12] [within [dict get $d dnl_min] -1.0 1e-12] \
        [within [expr {[at $d inl 700] - [at $d inl 699]}] -1.0 0.05]
} -result {700 1 1 1}

test linearity-1.5 {the codes' order does not matter: a falling ramp gives the rising ramp's result} -body {
    set c [ramp_codes [::breve::cases::transitions 10 500]]
    expr {[::breve::linearity::ramp $c] eq [::breve::linearity::ramp [lreverse $c]]}
} -result 1

test linearity-2.1 {a ramp that stops short of the top code fails} -body {
    ::breve::linearity::ramp [ramp_codes [::breve::cases::transitions 10] 1022.5]
} -returnCodes error -result {ramp does not reach code 1023}

test linearity-2.2 {a ramp that starts above code 0 fails} -body {
    ::breve::linearity::ramp [::breve::cases::ramp [::breve::cases::transitions 10] 1.5 1025.0 0.03]
} -returnCodes error -result {ramp does not reach code 0}

test linearity-2.3 {a ramp of fewer than 16 hits a code on average fails} -body {
    ::breve::linearity::ramp [ramp_codes [::breve::cases::transitions 10] 1025.0 0.1]
} -returnCodes error -match glob -result {ramp holds 10.00 hits a code on average, fewer than 16}

test linearity-2.4 {a code outside 0..2^N-1 fails} -body {
    ::breve::linearity::ramp [linsert [ramp_codes [::breve::cases::transitions 10]] 3 1024]
} -returnCodes error -result {code 3: '1024' is no integer in 0..1023}

test linearity-2.5 {a word that is no integer fails} -body {
    ::breve::linearity::ramp [linsert [ramp_codes [::breve::cases::transitions 10]] 3 5.5]
} -returnCodes error -result {code 3: '5.5' is no integer in 0..1023}

test linearity-3.1 {to_file writes one "code dnl inl" line a code, read back as the result} -body {
    set d [::breve::linearity::ramp [ramp_codes [::breve::cases::transitions 10 500]]]
    set path [::breve::linearity::to_file $d [file join $tmp lin.dat]]
    set f [open $path]
    set lines [split [string trim [read $f]] \n]
    close $f
    set row [regexp -all -inline {\S+} [lindex $lines 500]]
    list [llength $lines] [lindex $lines 0] [lindex $row 0] [within [lindex $row 1] [at $d dnl 500] 1e-5] \
        [within [lindex $row 2] [at $d inl 500] 1e-5]
} -result {1023 {# code dnl_lsb inl_lsb} 500 1 1}

test linearity-3.2 {to_file of a result with no dnl fails} -body {
    ::breve::linearity::to_file {inl {0 0}} [file join $tmp bad.dat]
} -returnCodes error -result {to_file: the result holds no dnl}

cleanupTests
