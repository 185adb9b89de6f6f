# linearity.tcl: DNL and INL of breve-telemetry's codes from the histogram of a slow uniform full-scale ramp
# End codes excluded; widths in LSB of the mean width of codes 1..2^N-2; INL end-point fitted (0 at both ends).
source [file join [file dirname [info script]] codes.tcl]

namespace eval ::breve::linearity {
    variable hits_min 16   ;# mean hits a code, below which the histogram is too coarse
}

# DNL and INL of a ramp's codes: a dict of dnl and inl (lists over codes 1..2^N-2, in LSB), dnl_min, dnl_max,
# inl_min, inl_max, and missing (the codes of 1..2^N-2 with no hit, each at DNL -1). Errors on a code that is
# no integer in 0..2^N-1, a ramp that does not reach both end codes, or fewer than 16 hits a code on average.
proc ::breve::linearity::ramp {codes {nbits 10}} {
    variable hits_min
    ::breve::codes::check_nbits $nbits
    set m [expr {1 << $nbits}]
    if {$m < 4} { error "ramp: $nbits bits leave no inner code" }
    set h [lrepeat $m 0]
    set i 0
    foreach c $codes {
        if {![string is entier -strict $c] || $c < 0 || $c >= $m} { error "code $i: '$c' is no integer in 0..[expr {$m - 1}]" }
        lset h $c [expr {[lindex $h $c] + 1}]
        incr i
    }
    if {[lindex $h 0] == 0} { error "ramp does not reach code 0" }
    if {[lindex $h end] == 0} { error "ramp does not reach code [expr {$m - 1}]" }
    set inner [lrange $h 1 end-1]
    set total [tcl::mathop::+ {*}$inner]
    set mean [expr {double($total) / ($m - 2)}]
    if {$mean < $hits_min} {
        error "ramp holds [format %.2f $mean] hits a code on average, fewer than $hits_min"
    }
    set dnl {}
    set missing {}
    set k 1
    foreach hk $inner {
        lappend dnl [expr {$hk / $mean - 1.0}]
        if {$hk == 0} { lappend missing $k }
        incr k
    }
    set run {}
    set s 0.0
    foreach d $dnl { set s [expr {$s + $d}]; lappend run $s }
    set first [lindex $run 0]
    set last [lindex $run end]
    set span [expr {$m - 3}]
    set inl {}
    set j 0
    foreach s $run {
        lappend inl [expr {$s - $first - ($last - $first) * $j / double($span)}]
        incr j
    }
    return [dict create dnl $dnl inl $inl \
        dnl_min [tcl::mathfunc::min {*}$dnl] dnl_max [tcl::mathfunc::max {*}$dnl] \
        inl_min [tcl::mathfunc::min {*}$inl] inl_max [tcl::mathfunc::max {*}$inl] missing $missing]
}

# Write a ramp's result d as lines "code dnl inl" (codes 1..2^N-2) to path, under a comment header.
proc ::breve::linearity::to_file {d path} {
    foreach key {dnl inl} {
        if {![dict exists $d $key]} { error "to_file: the result holds no $key" }
    }
    set dnl [dict get $d dnl]
    set inl [dict get $d inl]
    if {[llength $dnl] == 0 || [llength $dnl] != [llength $inl]} { error "to_file: dnl and inl differ in length or are empty" }
    set f [open $path w]
    puts $f "# code dnl_lsb inl_lsb"
    set k 1
    foreach a $dnl b $inl {
        puts $f [format "%d %.5f %.5f" $k $a $b]
        incr k
    }
    close $f
    return $path
}
