# codes.tcl: reading and comparing the code records of breve-telemetry's real-number model
# A record: one line a word, "<n> <code>", n = 0, 1, 2, ...; lines starting with # are comments, blank lines
# are skipped; anything else is an error that names the file and line.
namespace eval ::breve::codes {}

# Errors unless nbits is a whole count of bits the readers can hold (1..30).
proc ::breve::codes::check_nbits {nbits} {
    if {![regexp {^[0-9]+$} $nbits] || $nbits < 1 || $nbits > 30} { error "nbits '$nbits' is not 1..30" }
}

# A decimal integer word as a number, or "" where the word is none (hex, octal, float, sign only, ...).
proc ::breve::codes::decimal {w} {
    if {![regexp {^([-+]?)0*([0-9]+)$} $w -> sign digits]} { return "" }
    return "$sign$digits"
}

# The lines of record path that hold words, as a flat list of line number, trimmed line and its words; lines starting
# with # and blank lines skipped. Errors on a missing file (what names the record in the message).
proc ::breve::codes::lines {path what} {
    if {![file isfile $path] || ![file readable $path]} { error "no $what record $path" }
    set f [open $path r]
    set text [::read $f]
    close $f
    set out {}
    set line_no 0
    foreach line [split $text \n] {
        incr line_no
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend out $line_no $line [regexp -all -inline {\S+} $line]
    }
    return $out
}

# The codes of record path, a list in word order. Errors on a missing file, an empty record, a line with other
# than two words, a word that is no decimal integer, an index out of sequence, or a code outside 0..2^nbits-1.
proc ::breve::codes::read {path {nbits 10}} {
    check_nbits $nbits
    set top [expr {(1 << $nbits) - 1}]
    set codes {}
    foreach {line_no line words} [lines $path code] {
        if {[llength $words] != 2} { error "$path line $line_no: [llength $words] words where 2 (index code) were expected" }
        lassign $words wn wc
        set n [decimal $wn]
        if {$n eq ""} { error "$path line $line_no: index '$wn' is not an integer" }
        set c [decimal $wc]
        if {$c eq ""} { error "$path line $line_no: code '$wc' is not an integer" }
        if {$n != [llength $codes]} { error "$path line $line_no: index $n out of sequence, [llength $codes] expected" }
        if {$c < 0 || $c > $top} { error "$path line $line_no: code $c outside 0..$top" }
        lappend codes [expr {$c}]
    }
    if {[llength $codes] == 0} { error "$path holds no codes" }
    return $codes
}

# Errors unless values is a non-empty list of numbers (NaN is none); what names the list in the message.
proc ::breve::codes::numbers {values what} {
    if {[llength $values] == 0} { error "$what is empty" }
    foreach v $values {
        if {![string is double -strict $v] || $v != $v} { error "$what: '$v' is not a number" }
    }
}

# The largest |a_i - b_i| over two code lists of equal length.
proc ::breve::codes::diff_max {a b} {
    numbers $a "first code list"
    numbers $b "second code list"
    if {[llength $a] != [llength $b]} { error "code lists of unequal length: [llength $a] and [llength $b]" }
    set worst 0
    foreach x $a y $b { set worst [expr {max($worst, abs($x - $y))}] }
    return $worst
}

# The worst of a list of numbers: how is min (an SNDR) or max (a code error).
proc ::breve::codes::worst {values {how min}} {
    if {$how ni {min max}} { error "worst: how '$how' is neither min nor max" }
    numbers $values "values"
    return [tcl::mathfunc::$how {*}$values]
}

# The model's samples (tb_model +samples=FILE): "<n> <volts>" lines, n = 0, 1, 2, ...; # lines and blank lines
# skipped. Returns the values in word order; errors on a missing file, a garbled line, an index out of sequence, or
# a count other than words.
proc ::breve::codes::samples {path words} {
    set out {}
    foreach {line_no line w} [lines $path sample] {
        if {[llength $w] != 2 || [decimal [lindex $w 0]] eq "" || ![string is double -strict [lindex $w 1]]} {
            error "$path line $line_no: '$line' is not `index volts`"
        }
        if {[decimal [lindex $w 0]] != [llength $out]} { error "$path line $line_no: index out of sequence" }
        lappend out [lindex $w 1]
    }
    if {[llength $out] != $words} { error "$path holds [llength $out] samples, $words expected" }
    return $out
}
