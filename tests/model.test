# Tests of the real-number model's own bench (model/tb_model.sv, built as build/model/tb_model by make build)
# With ideal parameters (tests/cases/model_ideal.params) the model is an ideal quantiser: its long records near
# Nyquist must read as the ideal quantiser's on the same sampling instants (R20). A missing binary fails.
package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas sndr.tcl]
source [file join $here cases make_model_cases.tcl]
set model [file join $here .. build model tb_model]
set ideal_params [file join $here cases model_ideal.params]

# The codes of the model with ideal parameters on a sine of `cycles` periods in `points` conversions at dbfs.
proc model_sine {points cycles dbfs} {
    if {![file executable $::model]} { error "no model binary $::model (make build)" }
    set fd [file tempfile out model_sine.dat]
    close $fd
    set rc [catch {
        exec $::model +params=$::ideal_params +seed=1 +vref=1.2 +out=$out +stim=sine +cycles=$cycles \
            +points=$points +dbfs=$dbfs +words=$points
    } err]
    if {$rc} { file delete $out; error "the model failed: $err" }
    set codes [::breve::codes::read $out]
    file delete $out
    return $codes
}

# The ideal quantiser's codes on the same sine at the model bench's sampling instants: word n samples at the
# rising edge (52.5 + 12 n) T, the first flagged word after the logic's hold (bench/staircase.sp has the same).
proc ideal_sine {points cycles dbfs} {
    set amp [expr {10.0 ** ($dbfs / 20.0) * 512.0}]
    set phase [expr {2.0 * acos(-1.0) * $cycles / $points * 52.5 / 12.0}]
    ::breve::cases::sine $points $cycles $amp $phase
}

proc sndr {codes cycles} { dict get [::breve::sndr::measure $codes $cycles] sndr_db }

test model-1.1 {ideal parameters, 16384 points at bin 8191, -0.5 dBFS: SNDR within 0.1 dB of the ideal quantiser's (R20)} -body {
    set m [sndr [model_sine 16384 8191 -0.5] 8191]
    set q [sndr [ideal_sine 16384 8191 -0.5] 8191]
    expr {abs($m - $q) <= 0.1 ? "ok" : "model [format %.3f $m] dB, ideal quantiser [format %.3f $q] dB"}
} -result ok

test model-1.2 {the same record: the words are the ideal quantiser's on the bench's sampling instants} -body {
    set m [model_sine 16384 8191 -0.5]
    set q [ideal_sine 16384 8191 -0.5]
    set bad 0
    foreach a $m b $q { if {$a != $b} { incr bad } }
    list [llength $m] $bad
} -result {16384 0}

test model-1.3 {ideal parameters, 1024 points at bin 511 (the sndr row's record): the ideal quantiser's SNDR within 0.1 dB} -body {
    set m [sndr [model_sine 1024 511 -0.5] 511]
    set q [sndr [ideal_sine 1024 511 -0.5] 511]
    expr {abs($m - $q) <= 0.1 ? "ok" : "model [format %.3f $m] dB, ideal quantiser [format %.3f $q] dB"}
} -result ok

cleanupTests
