# sndr.tcl: SNDR, SFDR and ENOB of a coherent sine record of breve-telemetry's codes
# N codes (a power of two, >= 1024) over `cycles` periods (odd, < N/2), no window; one-sided power, DC excluded.
source [file join [file dirname [info script]] codes.tcl]

namespace eval ::breve::sndr {
    variable n_min 1024       ;# shortest record
    variable coherent_db 40   ;# bins cycles-1 and cycles+1 at least this far below the signal
}

# True where n is a power of two (1 included).
proc ::breve::sndr::power_of_two {n} {
    expr {$n >= 1 && ($n & ($n - 1)) == 0}
}

# The discrete Fourier transform of a real list x (its length a power of two): radix-2, decimation in time,
# in place on lists. Returns {re im}, each a list of N values, X_k = sum x_n exp(-2 pi i k n / N).
proc ::breve::sndr::fft {x} {
    set n [llength $x]
    if {![power_of_two $n]} { error "fft: $n points is no power of two" }
    set bits 0
    while {(1 << $bits) < $n} { incr bits }
    # bit-reversed order
    set re [lrepeat $n 0.0]
    for {set i 0} {$i < $n} {incr i} {
        set r 0
        for {set b 0; set v $i} {$b < $bits} {incr b; set v [expr {$v >> 1}]} { set r [expr {($r << 1) | ($v & 1)}] }
        lset re $r [expr {double([lindex $x $i])}]
    }
    set im [lrepeat $n 0.0]
    # twiddles exp(-2 pi i k / N), k < N/2
    set half [expr {$n / 2}]
    set pi [expr {acos(-1.0)}]
    set wr {}
    set wi {}
    for {set k 0} {$k < $half} {incr k} {
        lappend wr [expr {cos(2.0 * $pi * $k / $n)}]
        lappend wi [expr {-sin(2.0 * $pi * $k / $n)}]
    }
    for {set len 2} {$len <= $n} {set len [expr {$len * 2}]} {
        set h [expr {$len / 2}]
        set step [expr {$n / $len}]
        for {set s 0} {$s < $n} {incr s $len} {
            for {set j 0} {$j < $h} {incr j} {
                set a [expr {$s + $j}]
                set b [expr {$a + $h}]
                set c [lindex $wr [expr {$j * $step}]]
                set d [lindex $wi [expr {$j * $step}]]
                set br [lindex $re $b]
                set bi [lindex $im $b]
                set tr [expr {$c * $br - $d * $bi}]
                set ti [expr {$c * $bi + $d * $br}]
                set ar [lindex $re $a]
                set ai [lindex $im $a]
                lset re $b [expr {$ar - $tr}]
                lset im $b [expr {$ai - $ti}]
                lset re $a [expr {$ar + $tr}]
                lset im $a [expr {$ai + $ti}]
            }
        }
    }
    return [list $re $im]
}

# One-sided power of bins 0..N/2 of a real record, in code^2 (a sine of amplitude A in a bin gives A^2/2).
proc ::breve::sndr::power {x} {
    set n [llength $x]
    lassign [fft $x] re im
    set p {}
    for {set k 0} {$k <= $n / 2} {incr k} {
        set m2 [expr {([lindex $re $k] ** 2 + [lindex $im $k] ** 2) / double($n) / $n}]
        lappend p [expr {($k == 0 || $k == $n / 2) ? $m2 : 2.0 * $m2}]
    }
    return $p
}

# SNDR of a coherent sine record: a dict of sndr_db, sfdr_db, enob, signal_bin (= cycles), spur_bin (the
# largest other bin), signal_dbfs (the sine's power over a full-scale sine's), n (points), mean (the mean code)
# and amplitude (the sine's, in codes; offset and gain error follow from these two). Errors on a
# code that is no integer in 0..2^nbits-1, a record too short or not a power of two long, cycles not odd or
# not in 0 < cycles < N/2, a record with no signal, and a record that is not coherent (the bins next to the
# signal within 40 dB of it, or another bin as large): such a record fails, it does not give a low SNDR.
proc ::breve::sndr::measure {codes cycles {nbits 10}} {
    variable n_min
    variable coherent_db
    ::breve::codes::check_nbits $nbits
    set n [llength $codes]
    if {$n < $n_min} { error "record of $n points is shorter than $n_min" }
    if {![power_of_two $n]} { error "record of $n points: its length is no power of two" }
    if {![regexp {^[0-9]+$} $cycles]} { error "cycles '$cycles' is not a whole count" }
    set cycles [scan $cycles %d]
    if {$cycles <= 0 || 2 * $cycles >= $n} { error "cycles $cycles is not within 0 < cycles < [expr {$n / 2}]" }
    if {$cycles % 2 == 0} { error "cycles $cycles is even: it must be odd, coprime with $n" }
    set top [expr {(1 << $nbits) - 1}]
    set sum 0
    set i 0
    foreach c $codes {
        if {![string is entier -strict $c] || $c < 0 || $c > $top} { error "code $i: '$c' is no integer in 0..$top" }
        incr sum $c
        incr i
    }
    set mean [expr {double($sum) / $n}]
    set p [power [lmap c $codes { expr {$c - $mean} }]]
    set sig [lindex $p $cycles]
    if {$sig <= 0.0} { error "record holds no signal in bin $cycles" }
    set floor [expr {$sig * 10.0 ** (-$coherent_db / 10.0)}]
    foreach k [list [expr {$cycles - 1}] [expr {$cycles + 1}]] {
        if {[lindex $p $k] > $floor} {
            set rel [expr {10.0 * log10([lindex $p $k] / $sig)}]
            error "record is not coherent: bin $k is at [format %.1f $rel] dBc, not $coherent_db dB below the signal in bin $cycles"
        }
    }
    set noise 0.0
    set spur 0.0
    set spur_bin 0
    for {set k 1} {$k <= $n / 2} {incr k} {
        if {$k == $cycles} continue
        set pk [lindex $p $k]
        set noise [expr {$noise + $pk}]
        if {$pk > $spur} { set spur $pk; set spur_bin $k }
    }
    if {$spur >= $sig} {
        error "record is not coherent: bin $spur_bin is as large as the signal bin $cycles or larger"
    }
    if {$noise <= 0.0} { error "record holds no noise or distortion: no SNDR can be given" }
    set sndr [expr {10.0 * log10($sig / $noise)}]
    set full [expr {(2.0 ** $nbits / 2.0) ** 2 / 2.0}]
    return [dict create sndr_db $sndr sfdr_db [expr {10.0 * log10($sig / $spur)}] \
        enob [expr {($sndr - 1.76) / 6.02}] signal_bin $cycles spur_bin $spur_bin \
        signal_dbfs [expr {10.0 * log10($sig / $full)}] n $n mean $mean amplitude [expr {sqrt(2.0 * $sig)}]]
}

# measure on the codes of record path (meas/codes.tcl's read).
proc ::breve::sndr::from_file {path cycles {nbits 10}} {
    measure [::breve::codes::read $path $nbits] $cycles $nbits
}
