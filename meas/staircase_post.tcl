# staircase_post.tcl: each conversion's code and error in LSB, and err_max_lsb over every flagged word
# Usage: tclsh meas/staircase_post.tcl [record]   (default $SIGNOFF_DIR/staircase.dat; vdd from SIGNOFF_VDD)
source [file join [file dirname [info script]] staircase.tcl]

if {![info exists ::env(SIGNOFF_VDD)]} { puts stderr "staircase post: SIGNOFF_VDD is not set"; exit 1 }
set path [expr {[llength $argv] ? [lindex $argv 0] : [file join $::env(SIGNOFF_DIR) staircase.dat]}]
if {[catch {::breve::staircase::score $path $::env(SIGNOFF_VDD)} rows]} {
    puts stderr "staircase post: $rows"
    exit 1
}
set worst 0
set worst_first 0
foreach row $rows {
    lassign $row n code exp err
    puts [format "conversion %2d: level %4d  code %4d  error %d LSB%s" $n $exp $code $err \
        [expr {$n == 0 ? "  (warm-up)" : ($n % 2 ? "  (first after a step)" : "")}]]
    puts "code_$n = $code"
    if {$err > $worst} { set worst $err }
    if {$n % 2 && $err > $worst_first} { set worst_first $err }
}
puts "err_first_max_lsb = $worst_first"
puts "err_max_lsb = $worst"
