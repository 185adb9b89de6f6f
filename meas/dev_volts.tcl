# dev_volts.tcl: the largest voltage between the terminals of any MOS device of a cell over a transient (R14), and
# the largest drain-source voltage of a device while it conducts (R16)
# The record (wr_vecnames, wr_singlescale): p_PORT for each port, n_NODE for each inner node, i_DEVICE for each
# device's drain current; a node or a current missing fails.
# Usage: tclsh meas/dev_volts.tcl NETLIST CELL [RECORD]   (default record $SIGNOFF_DIR/dev_volts.dat)
source [file join [file dirname [info script]] wave.tcl]

namespace eval ::breve::devv {}

# The MOS devices of subcircuit cell in a SPICE file: a list of {name d g s b model}; continuation lines joined.
proc ::breve::devv::devices {path cell} {
    if {![file readable $path]} { error "no netlist $path" }
    set f [open $path r]
    set text [regsub -all {\n\+} [read $f] { }]
    close $f
    set ports {}
    set devs {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim [regsub {\$.*} $line {}]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set w [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $w 0] eq ".subckt" && [lindex $w 1] eq [string tolower $cell]} {
            set inside 1
            set ports [lrange $w 2 end]
            continue
        }
        if {!$inside} continue
        if {[lindex $w 0] eq ".ends"} { set inside 0; break }
        if {[lsearch -glob $w sg13_*v_?mos] == 5} { lappend devs [lrange $w 0 5] }
    }
    if {$ports eq ""} { error "$path: no subcircuit $cell" }
    if {$inside} { error "$path: subcircuit $cell has no .ends" }
    if {![llength $devs]} { error "$path: subcircuit $cell has no MOS device" }
    return [list $ports $devs]
}

# Each node of the devices with its column of the record: p_NODE for a port, n_NODE for an inner node; a node
# missing fails.
proc ::breve::devv::columns {record ports devs} {
    set col {}
    foreach node [lsort -unique [concat {*}[lmap d $devs { lrange $d 1 4 }]]] {
        set key [expr {$node in $ports ? "p_$node" : "n_$node"}]
        if {![dict exists $record $key]} { error "node $node of the cell is not in the record (as $key)" }
        dict set col $node [dict get $record $key]
    }
    return $col
}

# The worst terminal pair: returns {volts device pair} over gs, gd, ds, and the worst junction {volts device pair}
# over db, sb.
proc ::breve::devv::worst {record ports devs} {
    set col [columns $record $ports $devs]
    set best {0 - -}
    set bestj {0 - -}
    foreach d $devs {
        lassign $d name dn gn sn bn
        foreach pair {gs gd ds db sb} {
            lassign [split $pair {}] a b
            set va [dict get $col [set ${a}n]]
            set vb [dict get $col [set ${b}n]]
            set m 0
            foreach x $va y $vb { if {abs($x - $y) > $m} { set m [expr {abs($x - $y)}] } }
            if {$pair in {db sb}} {
                if {$m > [lindex $bestj 0]} { set bestj [list $m $name $pair] }
            } elseif {$m > [lindex $best 0]} {
                set best [list $m $name $pair]
            }
        }
    }
    return [list $best $bestj]
}

# The largest |VDS| of any device at the time points where its |drain current| exceeds ion (A): returns
# {volts device time}. Every device needs its current (i_DEVICE); a record in which no device conducts fails.
proc ::breve::devv::vds_on {record ports devs {ion 1e-6}} {
    set t [dict get $record time]
    set col [columns $record $ports $devs]
    set best {}
    foreach d $devs {
        lassign $d name dn gn sn bn
        if {![dict exists $record i_$name]} { error "device $name has no drain current in the record (as i_$name)" }
        foreach x $t vd [dict get $col $dn] vs [dict get $col $sn] i [dict get $record i_$name] {
            if {abs($i) > $ion && ($best eq "" || abs($vd - $vs) > [lindex $best 0])} {
                set best [list [expr {abs($vd - $vs)}] $name $x]
            }
        }
    }
    if {$best eq ""} { error "no device conducts more than $ion A in the record" }
    return $best
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} { puts stderr "usage: dev_volts.tcl NETLIST CELL \[RECORD\]"; exit 1 }
    lassign $argv netlist cell path
    if {$path eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} { puts stderr "dev_volts: no record and SIGNOFF_DIR is not set"; exit 1 }
        set path [file join $::env(SIGNOFF_DIR) dev_volts.dat]
    }
    if {[catch {
        lassign [::breve::devv::devices $netlist $cell] ports devs
        set record [::breve::wave::read_named $path]
        list {*}[::breve::devv::worst $record $ports $devs] [::breve::devv::vds_on $record $ports $devs]
    } result]} { puts stderr "dev_volts: $result"; exit 1 }
    lassign $result best bestj on
    puts "worst terminal pair: [lindex $best 1] v[lindex $best 2]; worst junction: [lindex $bestj 1] v[lindex $bestj 2]"
    puts "worst while conducting: [lindex $on 1] vds at [format %.4g [expr {[lindex $on 2] * 1e9}]] ns"
    puts "vdev_max_v = [format %.4f [lindex $best 0]]"
    puts "vjunc_max_v = [format %.4f [lindex $bestj 0]]"
    puts "vds_on_max_v = [format %.4f [lindex $on 0]]"
}
