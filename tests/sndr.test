# Tests of meas/sndr.tcl: SNDR, SFDR and ENOB of coherent sine records, on records made by
# tests/cases/make_model_cases.tcl (its procs, and the model_*.dat files it wrote).
package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas sndr.tcl]
source [file join $here cases make_model_cases.tcl]
proc model_case {name} { file join $::here cases model_$name.dat }
proc near {x ref tol} { expr {abs($x - $ref) <= $tol ? "ok" : "$x is not within $tol of $ref"} }
set ideal_db [expr {6.02 * 10 + 1.76}]

# The SNDR of a 1024-point, 511-cycle ideally quantised sine of amplitude amp from its noise power averaged
# over k phases spread across one step of the record's phase grid (2 pi / 1024). One record alone lies
# 0.42 dB below to 0.29 dB above 61.96 dB over 40 phases at this amplitude: the quantisation error of
# 1024 points is not uniform enough for 0.1 dB.
proc sndr_phase_mean {amp k} {
    set pi [expr {acos(-1.0)}]
    set sum 0.0
    for {set j 0} {$j < $k} {incr j} {
        set phase [expr {2.0 * $pi / 1024 * ($j + 0.5) / $k}]
        set d [::breve::sndr::measure [::breve::cases::sine 1024 511 $amp $phase] 511]
        set sum [expr {$sum + 10.0 ** (-[dict get $d sndr_db] / 10.0)}]
    }
    expr {-10.0 * log10($sum / $k)}
}

test sndr-1.1 {the FFT agrees with a direct DFT on 8 points} -body {
    set x {1 2 3 4 0 -1 5 2}
    lassign [::breve::sndr::fft $x] re im
    set pi [expr {acos(-1.0)}]
    set worst 0.0
    for {set k 0} {$k < 8} {incr k} {
        set dr 0.0
        set di 0.0
        for {set i 0} {$i < 8} {incr i} {
            set dr [expr {$dr + [lindex $x $i] * cos(2 * $pi * $k * $i / 8.0)}]
            set di [expr {$di - [lindex $x $i] * sin(2 * $pi * $k * $i / 8.0)}]
        }
        set worst [expr {max($worst, abs($dr - [lindex $re $k]), abs($di - [lindex $im $k]))}]
    }
    expr {$worst < 1e-9}
} -result 1

test sndr-1.2 {an ideally quantised full-scale 10-bit sine, 1024 points, 511 cycles: 6.02*10 + 1.76 dB within 0.1 dB} -body {
    near [sndr_phase_mean 511.9 16] $ideal_db 0.1
} -result ok

test sndr-1.3 {the same sine on 16384 points, 8191 cycles, at one phase: 6.02*10 + 1.76 dB within 0.1 dB} -body {
    set d [::breve::sndr::measure [::breve::cases::sine 16384 8191 511.9 0.1] 8191]
    list [near [dict get $d sndr_db] $ideal_db 0.1] [dict get $d n] [dict get $d signal_bin]
} -result {ok 16384 8191}

test sndr-1.4 {the ideal record from file: its SNDR, ENOB and level, as measure gives on the same codes} -body {
    set d [::breve::sndr::from_file [model_case sine_ideal] 511]
    set sndr [dict get $d sndr_db]
    list [expr {$d eq [::breve::sndr::measure [::breve::cases::sine 1024 511 511.9 0.1] 511]}] \
        [near $sndr $ideal_db 0.45] [near [dict get $d enob] [expr {($sndr - 1.76) / 6.02}] 1e-9] \
        [near [dict get $d signal_dbfs] 0.0 0.01] [dict get $d n] [dict get $d signal_bin]
} -result {1 ok ok ok 1024 511}

test sndr-1.5 {a sine 6.02 dB below full scale is measured at -6.02 dBFS} -body {
    near [dict get [::breve::sndr::measure [::breve::cases::sine 1024 511 256.0 0.1] 511] signal_dbfs] -6.02 0.01
} -result ok

test sndr-2.1 {a 3rd harmonic at -50 dBc on a finely quantised sine gives SNDR and SFDR of 50 dB, its bin the spur} -body {
    set d [::breve::sndr::measure [::breve::cases::sine 1024 101 500000.0 0.2 20 [list 3 [expr {10 ** -2.5}]]] 101 20]
    list [near [dict get $d sndr_db] 50.0 0.1] [near [dict get $d sfdr_db] 50.0 0.1] [dict get $d spur_bin]
} -result {ok ok 303}

test sndr-2.2 {a 3rd harmonic aliased from 1533 to bin 509 counts alike} -body {
    set d [::breve::sndr::measure [::breve::cases::sine 1024 511 500000.0 0.2 20 [list 3 [expr {10 ** -2.5}]]] 511 20]
    list [near [dict get $d sndr_db] 50.0 0.1] [near [dict get $d sfdr_db] 50.0 0.1] [dict get $d spur_bin]
} -result {ok ok 509}

test sndr-2.3 {a 3rd harmonic at -40 dBc gives 40 dB, not 50: the harmonic's level is read} -body {
    set d [::breve::sndr::measure [::breve::cases::sine 1024 101 500000.0 0.2 20 {3 0.01}] 101 20]
    list [near [dict get $d sndr_db] 40.0 0.1] [near [dict get $d sfdr_db] 40.0 0.1]
} -result {ok ok}

test sndr-2.4 {3rd and 5th harmonics each at -50 dBc: SNDR 46.99 dB (both count), SFDR 50 dB (the larger alone)} -body {
    set h [list 3 [expr {10 ** -2.5}] 5 [expr {10 ** -2.5}]]
    set d [::breve::sndr::measure [::breve::cases::sine 1024 101 500000.0 0.2 20 $h] 101 20]
    list [near [dict get $d sndr_db] [expr {50.0 - 10.0 * log10(2.0)}] 0.1] [near [dict get $d sfdr_db] 50.0 0.1]
} -result {ok ok}

test sndr-2.5 {a tone at Nyquist (bin N/2, counted once) at -50 dBc gives SNDR and SFDR of 50 dB} -body {
    # (-1)^i a has power a^2, the sine A^2/2: a = A sqrt(1e-5 / 2)
    set a [expr {round(500000.0 * sqrt(0.5e-5))}]
    set i 0
    set c [lmap x [::breve::cases::sine 1024 101 500000.0 0.2 20] { expr {$x + ([incr i] % 2 ? $a : -$a)} }]
    set d [::breve::sndr::measure $c 101 20]
    list [near [dict get $d sndr_db] 50.0 0.1] [near [dict get $d sfdr_db] 50.0 0.1] [dict get $d spur_bin]
} -result {ok ok 512}

test sndr-3.1 {a non-coherent record (511.3 cycles) fails} -body {
    ::breve::sndr::from_file [model_case sine_noncoherent] 511
} -returnCodes error -match glob -result {record is not coherent*}

test sndr-3.2 {a record measured at the wrong bin (103 for 101 cycles) fails} -body {
    ::breve::sndr::measure [::breve::cases::sine 1024 101 511.9 0.1] 103
} -returnCodes error -match glob -result {record is not coherent*}

test sndr-3.3 {a short record (512 points) fails} -body {
    ::breve::sndr::from_file [model_case sine_short] 255
} -returnCodes error -result {record of 512 points is shorter than 1024}

test sndr-3.4 {a record whose length is no power of two (1536 points) fails} -body {
    ::breve::sndr::from_file [model_case sine_1536] 511
} -returnCodes error -result {record of 1536 points: its length is no power of two}

test sndr-3.5 {an even count of cycles fails} -body {
    ::breve::sndr::measure [::breve::cases::sine 1024 510 511.9 0.1] 510
} -returnCodes error -match glob -result {cycles 510 is even*}

test sndr-3.6 {cycles at N/2 or beyond fails} -body {
    ::breve::sndr::measure [::breve::cases::sine 1024 511 511.9 0.1] 513
} -returnCodes error -result {cycles 513 is not within 0 < cycles < 512}

test sndr-3.7 {cycles that is no whole count fails} -body {
    ::breve::sndr::measure [::breve::cases::sine 1024 511 511.9 0.1] 511.3
} -returnCodes error -result {cycles '511.3' is not a whole count}

test sndr-3.8 {a record of one constant code holds no signal and fails} -body {
    ::breve::sndr::measure [lrepeat 1024 512] 511
} -returnCodes error -result {record holds no signal in bin 511}

test sndr-3.9 {a code outside 0..2^N-1 fails} -body {
    ::breve::sndr::measure [lreplace [::breve::cases::sine 1024 511 511.9 0.1] 7 7 1024] 511
} -returnCodes error -result {code 7: '1024' is no integer in 0..1023}

test sndr-3.10 {a missing record fails} -body {
    ::breve::sndr::from_file [model_case none] 511
} -returnCodes error -match glob -result {no code record *}

test sndr-3.11 {a garbled record fails} -body {
    ::breve::sndr::from_file [model_case garbled] 511
} -returnCodes error -match glob -result {*model_garbled.dat line 2: code '51x' is not an integer}

test sndr-5.1 {an ideally quantised sine reads the mean code 511.5 and its own amplitude} -body {
    set d [::breve::sndr::measure [::breve::cases::sine 1024 511 480.0 0.3] 511]
    list [near [dict get $d mean] 511.5 0.05] [near [dict get $d amplitude] 480.0 0.2]
} -result {ok ok}

test sndr-5.2 {an offset of three codes moves the mean by three and leaves the amplitude} -body {
    set d [::breve::sndr::measure [lmap c [::breve::cases::sine 1024 511 480.0 0.3] { expr {$c + 3} }] 511]
    list [near [dict get $d mean] 514.5 0.05] [near [dict get $d amplitude] 480.0 0.2]
} -result {ok ok}

test sndr-5.3 {a gain of 0.98 reads in the amplitude} -body {
    set d [::breve::sndr::measure [::breve::cases::sine 1024 511 [expr {0.98 * 480.0}] 0.3] 511]
    near [dict get $d amplitude] 470.4 0.2
} -result ok

test sndr-4.1 {measure on 1024 points takes well under a second} -body {
    set c [::breve::cases::sine 1024 511 511.9 0.1]
    set us [lindex [time {::breve::sndr::measure $c 511} 5] 0]
    expr {$us < 250000 ? "ok" : "$us us a measure"}
} -result ok

cleanupTests
