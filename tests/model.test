# Tests of the real-number model's own bench (model/tb_model.sv, built as build/model/tb_model by make build)
# With ideal parameters (tests/cases/model_ideal.params) the model is an ideal quantiser: its long records near
# Nyquist must read as the ideal quantiser's on the same sampling instants (R20). With one parameter changed at a
# time, the sample follows the model's equation (R19). A missing binary fails.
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

# The ideal parameters with some replaced (name value ...), written to a temporary file; returns its path.
proc params_with {changes} {
    set f [open $::ideal_params r]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    set fd [file tempfile path model_params.txt]
    foreach line $lines {
        set name [lindex $line 0]
        if {[string index $line 0] ne "#" && [dict exists $changes $name]} { set line "$name [dict get $changes $name]" }
        puts $fd $line
    }
    close $fd
    return $path
}

# The model's words on a +stim=steps file of lines (`time vin [slope]`), with params; `words` words.
proc model_steps {params lines words} {
    if {![file executable $::model]} { error "no model binary $::model (make build)" }
    set fd [file tempfile steps model_steps.txt]
    puts $fd [join $lines \n]
    close $fd
    set fd [file tempfile out model_steps.dat]
    close $fd
    set rc [catch {
        exec $::model +params=$params +seed=1 +vref=1.2 +out=$out +stim=steps +steps=$steps +words=$words
    } err]
    file delete $steps
    if {$rc} { file delete $out; error "the model failed: $err" }
    set codes [::breve::codes::read $out]
    file delete $out
    return $codes
}

set lsb [expr {1.2 / 1024}]
set T [expr {1.0 / 96e6}]
proc edge {n} { expr {(52.5 + 12 * $n) * $::T} }   ;# the clock edge at which word n samples

test model-2.1 {a steps line with a slope: VIN is its level plus slope times the time since the line (R19)} -body {
    # from word 2's edge less 5 ns, 100.5 LSB rising by 10 LSB a ns: at word 2's edge 150.5 LSB; 1 ns later
    set p [params_with {}]
    set lines [list "0 [expr {50.5 * $lsb}]" \
                   "[expr {[edge 2] - 5e-9}] [expr {100.5 * $lsb}] [expr {10 * $lsb / 1e-9}]" \
                   "[expr {[edge 3] - 1e-9}] [expr {700.5 * $lsb}]"]
    set c [model_steps $p $lines 4]
    file delete $p
    set c
} -result {50 50 150 700}

test model-2.2 {t_samp: the sample is VIN at the clock edge plus t_samp times its slope} -body {
    # 290.2 LSB rising by 10 LSB a ns: 300.2 LSB at the edge; t_samp 1.25 ns: 12.5 LSB above it
    set p [params_with [list t_samp 1.25e-9]]
    set lines [list "0 [expr {290.2 * $lsb}]" "[expr {[edge 0] - 1e-9}] [expr {290.2 * $lsb}] [expr {10 * $lsb / 1e-9}]"]
    set c [model_steps $p $lines 1]
    file delete $p
    set c
} -result 312

test model-2.5 {a steps line with a curvature: the sample takes VIN's curvature over t_samp too} -body {
    # from 1 ns before the edge, 300.2 LSB bending up at 4 LSB a ns^2: at the edge 302.2 LSB rising 4 LSB a ns;
    # t_samp 1 ns: 302.2 + 4 + 4/2 = 308.2 LSB
    set p [params_with [list t_samp 1e-9]]
    set lines [list "0 [expr {300.2 * $lsb}]" "[expr {[edge 0] - 1e-9}] [expr {300.2 * $lsb}] 0 [expr {4 * $lsb / 1e-18}]"]
    set c [model_steps $p $lines 1]
    file delete $p
    set c
} -result 308

test model-2.7 {+samples: each word's sample (vs) beside its code, VIN plus t_samp times its slope} -body {
    # as model-2.2: 312.7 LSB at the sample, code 312; a second word at a steady 600.5 LSB
    set p [params_with [list t_samp 1.25e-9]]
    set fd [file tempfile steps model_samples.txt]
    puts $fd [join [list "0 [expr {290.2 * $lsb}]" "[expr {[edge 0] - 1e-9}] [expr {290.2 * $lsb}] [expr {10 * $lsb / 1e-9}]" \
        "[expr {[edge 1] - 1e-9}] [expr {600.5 * $lsb}]"] \n]
    close $fd
    set fd [file tempfile out model_samples.dat]
    close $fd
    set fd [file tempfile vs model_samples_vs.dat]
    close $fd
    exec $::model +params=$p +seed=1 +vref=1.2 +out=$out +samples=$vs +stim=steps +steps=$steps +words=2
    set r [list [::breve::codes::read $out] [lmap x [::breve::codes::samples $vs 2] { format %.2f [expr {$x / $lsb}] }]]
    file delete $p $steps $out $vs
    set r
} -result {{312 600} {312.70 600.50}}

test model-2.3 {tau: the sample lags VIN by tau(VIN) times its slope, tau interpolated at the level's fraction of VREF} -body {
    # tau 0 ps at 40 % of VREF, 400 ps at 50 %: at 45 % (460.8 LSB) 200 ps; slope 10 LSB a ns: 2 LSB behind
    set p [params_with [list tau_f50 400e-12]]
    set at [expr {460.8 - 10.0}]
    set c [model_steps $p [list "0 [expr {$at * $lsb}]" "[expr {[edge 0] - 1e-9}] [expr {$at * $lsb}] [expr {10 * $lsb / 1e-9}]"] 1]
    file delete $p
    set c
} -result 458

test model-2.4 {e_samp by step direction and size: e_up times the step up over VREF, e_dn times the step down (R19)} -body {
    # e_up 2.56 LSB: a step of 800 LSB up samples 2 LSB high; e_dn -1.28 LSB: 800 LSB down samples 1 LSB low;
    # no step, no error: the word after each step is at the level again (the plates step only by its own error)
    set p [params_with [list e_up [expr {2.56 * $lsb}] e_dn [expr {-1.28 * $lsb}]]]
    set lines [list "0 [expr {100.5 * $lsb}]" \
                   "[expr {[edge 1] + 3e-9}] [expr {900.5 * $lsb}]" \
                   "[expr {[edge 3] + 3e-9}] [expr {100.5 * $lsb}]"]
    set c [model_steps $p $lines 5]
    file delete $p
    set c
} -result {100 100 902 900 99}

cleanupTests
