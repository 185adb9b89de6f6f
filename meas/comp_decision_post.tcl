# comp_decision_post.tcl: decision times of the comp_decision bench, CLK falling to CMP crossing vdd/2
# Cycles 6-7, 14-15 and 22-23 scored; a decision missing, past the next clock edge or of the wrong sign fails.
# Usage: tclsh meas/comp_decision_post.tcl [record]   (default $SIGNOFF_DIR/comp_decision.dat; SIGNOFF_VDD)
source [file join [file dirname [info script]] wave.tcl]

proc decision_times {path vdd} {
    lassign [::breve::wave::read_wrdata $path 2] t clk cmp
    set half [expr {$vdd / 2.0}]
    set falls [::breve::wave::crossings $t $clk $half fall]
    set rises [::breve::wave::crossings $t $cmp $half rise]
    set drops [::breve::wave::crossings $t $cmp $half fall]
    set result {}
    foreach {name k} {cm0 6 cmp 14 cmm 22} {
        foreach kk [list $k [expr {$k + 1}]] {
            if {$kk >= [llength $falls]} { error "$path: the record ends before cycle $kk's evaluation" }
            set trig [lindex $falls $kk]
            set prev [lindex $falls [expr {$kk - 1}]]
            # the next evaluation, or one period on where the record ends first
            set next [expr {$kk + 1 < [llength $falls] ? [lindex $falls [expr {$kk + 1}]] : 2 * $trig - $prev}]
            # even cycles: CMP rises; odd: CMP falls
            set dir [expr {$kk % 2 ? "fall" : "rise"}]
            set edges [expr {$kk % 2 ? $drops : $rises}]
            set window [lmap x $edges { expr {$x >= $prev && $x < $next ? $x : [continue]} }]
            lassign [::breve::wave::edge_delays [list $trig] $window] delay
            dict set result ${name}_$dir $delay
        }
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SIGNOFF_VDD)]} { puts stderr "comp_decision post: SIGNOFF_VDD is not set"; exit 1 }
    set path [expr {[llength $argv] ? [lindex $argv 0] : [file join $::env(SIGNOFF_DIR) comp_decision.dat]}]
    if {[catch {decision_times $path $::env(SIGNOFF_VDD)} times]} { puts stderr "comp_decision post: $times"; exit 1 }
    set worst 0
    dict for {name delay} $times {
        puts [format "t_dec_%s_ns = %.4f" $name [expr {$delay * 1e9}]]
        set worst [expr {max($worst, $delay)}]
    }
    puts [format "t_dec_ns = %.4f" [expr {$worst * 1e9}]]
}
