# wave.tcl: reading ngspice waveforms and timing their edges, for breve-telemetry's measurements.
# A file that can't be read as the columns asked for is an error, never an empty result.
namespace eval ::breve::wave {}

# Read a file written by ngspice's wrdata for nvec vectors: each row holds nvec (time value) pairs, all of
# one time point. Returns a list {time v1 v2 ... vn} of columns (lists). Errors on a missing or empty file,
# a row with the wrong count of numbers, a word that is no number, or a row whose times disagree.
proc ::breve::wave::read_wrdata {path nvec} {
    if {![file readable $path]} { error "no waveform file $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    set cols [lrepeat [expr {$nvec + 1}] {}]
    set row 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        incr row
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 * $nvec} {
            error "$path row $row: [llength $words] numbers where [expr {2 * $nvec}] were expected"
        }
        numbers $path $row $words
        set t [lindex $words 0]
        for {set i 0} {$i < $nvec} {incr i} {
            if {[lindex $words [expr {2 * $i}]] != $t} { error "$path row $row: the times of the vectors differ" }
            lset cols [expr {$i + 1}] end+1 [lindex $words [expr {2 * $i + 1}]]
        }
        lset cols 0 end+1 $t
    }
    if {$row < 2} { error "$path holds no waveform" }
    time_order $path [lindex $cols 0]
    return $cols
}

# Errors unless every word of a record's row is a number.
proc ::breve::wave::numbers {path row words} {
    foreach w $words {
        if {![string is double -strict $w]} { error "$path row $row: '$w' is not a number" }
    }
}

# Errors where a record's time column runs backwards.
proc ::breve::wave::time_order {path t} {
    set prev -Inf
    foreach x $t {
        if {$x < $prev} { error "$path: time runs backwards at $x" }
        set prev $x
    }
}

# Times at which v crosses level, linearly interpolated; dir is rise or fall.
proc ::breve::wave::crossings {t v level dir} {
    if {$dir ni {rise fall}} { error "crossing direction '$dir' is neither rise nor fall" }
    set found {}
    set n [llength $t]
    for {set i 1} {$i < $n} {incr i} {
        set v0 [lindex $v [expr {$i - 1}]]
        set v1 [lindex $v $i]
        if {($dir eq "rise" && $v0 < $level && $v1 >= $level) || ($dir eq "fall" && $v0 > $level && $v1 <= $level)} {
            set t0 [lindex $t [expr {$i - 1}]]
            set t1 [lindex $t $i]
            lappend found [expr {$t0 + ($level - $v0) * ($t1 - $t0) / double($v1 - $v0)}]
        }
    }
    return $found
}

# The value of v at time x, linearly interpolated; an error outside the record.
proc ::breve::wave::value_at {t v x} {
    set n [llength $t]
    if {$x < [lindex $t 0] || $x > [lindex $t end]} { error "time $x lies outside the record" }
    set lo 0
    set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] <= $x} { set lo $mid } else { set hi $mid }
    }
    set t0 [lindex $t $lo]
    set t1 [lindex $t $hi]
    if {$t1 == $t0} { return [lindex $v $hi] }
    set v0 [lindex $v $lo]
    return [expr {$v0 + ([lindex $v $hi] - $v0) * ($x - $t0) / double($t1 - $t0)}]
}

# Delays from each trigger edge to the first target edge after it. The target must follow its trigger before
# the next trigger does: a target edge that comes first (swapped edges) or is missing is an error.
proc ::breve::wave::edge_delays {triggers targets} {
    if {[llength $triggers] == 0} { error "no trigger edge" }
    set delays {}
    set j 0
    set nt [llength $targets]
    for {set i 0} {$i < [llength $triggers]} {incr i} {
        set trig [lindex $triggers $i]
        set next [expr {$i + 1 < [llength $triggers] ? [lindex $triggers [expr {$i + 1}]] : Inf}]
        if {$j < $nt && [lindex $targets $j] < $trig} {
            error "target edge at [lindex $targets $j] comes before its trigger at $trig (swapped edges)"
        }
        if {$j >= $nt || [lindex $targets $j] >= $next} { error "no target edge after the trigger at $trig" }
        lappend delays [expr {[lindex $targets $j] - $trig}]
        incr j
    }
    return $delays
}

# The word on ten bit waveforms (bits: a list of columns, bit 0 first) at time x; an error where a bit is not
# within 10% of a rail.
proc ::breve::wave::word_at {t bits x vdd} {
    set word 0
    for {set b 0} {$b < 10} {incr b} {
        set v [value_at $t [lindex $bits $b] $x]
        if {$v > 0.9 * $vdd} {
            set word [expr {$word | (1 << $b)}]
        } elseif {$v >= 0.1 * $vdd} {
            error "DOUT$b is at [format %.3f $v] V at [format %.3e $x] s, not a logic level"
        }
    }
    return $word
}

# Read a file written by ngspice's wrdata with wr_vecnames and wr_singlescale set: a header line of names (the
# first is the scale, time), then one row of numbers a time point. Returns a dict: name (lower case) -> column,
# time included. Errors as read_wrdata does (numbers, time order), and on a repeated name.
proc ::breve::wave::read_named {path} {
    if {![file readable $path]} { error "no waveform file $path" }
    set f [open $path r]
    set lines [split [string trim [read $f]] \n]
    close $f
    set names [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    if {[lindex $names 0] ne "time"} { error "$path: no header of vector names with time first" }
    if {[llength [lsort -unique $names]] != [llength $names]} { error "$path: a vector name repeats" }
    set n [llength $names]
    set cols [lrepeat $n {}]
    set row 0
    foreach line [lrange $lines 1 end] {
        incr row
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $n} { error "$path row $row: [llength $words] numbers where $n were expected" }
        numbers $path $row $words
        for {set i 0} {$i < $n} {incr i} { lset cols $i end+1 [lindex $words $i] }
    }
    if {$row < 2} { error "$path holds no waveform" }
    time_order $path [lindex $cols 0]
    set record {}
    foreach name $names col $cols { dict set record $name $col }
    return $record
}
