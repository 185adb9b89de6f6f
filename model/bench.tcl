# bench.tcl: the model bench, breve_model with the block parameters of this corner and sample
#   tclsh model/bench.tcl sndr       block runs, then SNDR of a coherent sine near Nyquist (noise on)
#   tclsh model/bench.tcl agree      nominal block runs, the transistor staircase, and the model on the same levels
#   tclsh model/bench.tcl nyquist    nominal block runs, the transistors on a sine near Nyquist (bench/nyquist.sp),
#                                    and the model on the VIN that their pin had at the same sampling edges
#   tclsh model/bench.tcl linearity  block runs, then DNL and INL from a slow ramp, 256 conversions a code
# A command bench of signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD); exits non-zero when a
# simulation fails or a figure is missing.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root meas codes.tcl]
source [file join $root meas sndr.tcl]
source [file join $root meas linearity.tcl]
source [file join $root meas staircase.tcl]
source [file join $root meas levels.tcl]

set model [file join $root build model tb_model]
set stdcells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set tclk [expr {1.0 / 96e6}]
set t_window 3.7e-9      ;# CMP may arrive until 3.7 ns after CLK falls (flow/sar_ctrl.sdc)
set t_co 0.751e-9        ;# the logic's clock-to-output (spice/breve_core.spice)
set cycles 511           ;# sine: 511 periods in 1024 conversions, 3.992 MHz at 8 MS/s
set points 1024
set dbfs -0.5            ;# the sine's amplitude: 10^(dbfs/20) VREF/2 about VREF/2
set nyq 8                ;# nyquist: compared conversions, after the warm-up one (bench/nyquist.sp, R19, R37)

proc fail {msg} { puts stderr "model bench: $msg"; exit 1 }

foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD PDK_ROOT} {
    if {![info exists ::env($v)]} { fail "$v is not set" }
}
set dir $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
set lsb [expr {$vdd / 1024.0}]
set seed [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? $::env(SIGNOFF_SEED) : 1}]
if {![file executable $model]} { fail "no model $model (make model)" }

proc slurp {path} { set f [open $path r]; set t [read $f]; close $f; return $t }

# A bench deck as signoff runs it: title line dropped, the deck's own .include of cell files dropped (the
# cells come from SIGNOFF_NETLIST), breve_core inlined, $ROOT set in every line; params overrides .param lines.
proc deck {name {params {}}} {
    global root dir stdcells
    set out [slurp $::env(SIGNOFF_HEADER)]
    append out ".include $::env(SIGNOFF_NETLIST)\n.include $stdcells\n"
    set lines [lrange [split [slurp [file join $root bench $name.sp]] \n] 1 end]
    foreach line $lines {
        if {[regexp {^\.include\s+\.\./spice/(\S+)} $line -> file]} {
            if {$file eq "breve_core.spice"} {
                append out [string map [list {$ROOT} $root] [slurp [file join $root spice $file]]] \n
            }
            continue
        }
        foreach {p v} $params {
            if {[regexp "^\\.param\\s+$p\\s*=" $line]} { set line ".param $p = $v" }
        }
        append out [string map [list {$ROOT} $root] $line] \n
    }
    file mkdir [file join $dir blocks]
    set path [file join $dir blocks $name.sp]
    set f [open $path w]; puts -nonewline $f $out; close $f
    return $path
}

# An ngspice log's `name = number` figures; any ngspice error in it voids the run.
proc figures {name log} {
    set figs [dict create]
    foreach line [split [slurp $log] \n] {
        if {[regexp -nocase {^\s*error|simulation\(s\) aborted|quit 1} $line]} { fail "$name: $line (see $log)" }
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> k v] && [string is double -strict $v]} {
            dict set figs $k $v
        }
    }
    return $figs
}

# Run a deck in its own folder; returns its figures.
proc simulate {name {params {}}} {
    global dir
    set path [deck $name $params]
    set log [file join $dir blocks $name.log]
    set wd [pwd]
    cd [file join $dir blocks]
    set rc [catch {exec ngspice -b $path > $log 2>@1}]
    cd $wd
    if {$rc} { fail "$name: ngspice failed (see $log)" }
    return [figures $name $log]
}

proc need {figs name what} {
    if {![dict exists $figs $what]} { fail "$name printed no $what" }
    return [dict get $figs $what]
}

# --- block runs ---
proc blocks {} {
    global vdd lsb tclk t_window t_co
    set off [simulate comp_offset]
    set vos_mv [need $off comp_offset vos_mv]
    set reg [simulate comp_regen [list vofs [expr {$vos_mv * 1e-3}]]]
    set noi [simulate comp_noise]
    set dw  [simulate dac_weights]
    set set [simulate dac_settling]
    set trk [simulate sw_in_track]
    set ap  [simulate sw_in_aperture]

    set alpha [need $noi comp_noise alpha]
    set p [dict create vref $vdd alpha $alpha]
    dict set p vos_in [expr {$vos_mv * 1e-3 / $alpha}]
    dict set p e_up [expr {[need $trk sw_in_track samp_err_up_lsb] * $lsb}]
    dict set p e_dn [expr {[need $trk sw_in_track samp_err_dn_lsb] * $lsb}]
    dict set p t_samp [expr {[need $ap sw_in_aperture t_samp_ps] * 1e-12}]
    set vt [need $dw dac_weights vn_top_uv]
    set vr [need $dw dac_weights vn_refh_uv]
    dict set p sigma_ktc [expr {hypot($vt, $vr) * 1e-6 / $alpha}]
    dict set p sigma_comp [expr {[need $noi comp_noise vn_in_uv] * 1e-6}]
    dict set p t_dec_1m [expr {[need $reg comp_regen t_dec_1m_ns] * 1e-9}]
    dict set p tau_regen [expr {[need $reg comp_regen tau_regen_ps] * 1e-12}]
    dict set p t_window $t_window
    # the MSB step settles to 0.5 LSB at the top plate in t_settle: one pole of that mean rate
    set ts [expr {[need $set dac_settling t_settle_ns] * 1e-9}]
    set step [expr {[need $set dac_settling step_mv] * 1e-3}]
    set band [expr {0.5 * $lsb * [need $set dac_settling alpha]}]
    dict set p tau_dac [expr {$ts / log($step / $band)}]
    dict set p t_dac [expr {$tclk / 2 - $t_co}]
    for {set k 0} {$k < 10} {incr k} {
        dict set p w$k [expr {2 ** $k + [need $dw dac_weights werr${k}_lsb]}]
    }
    foreach lv {f02 f10 f20 f30 f40 f50 f60 f70 f80 f90 f98} {
        dict set p tau_$lv [expr {[need $trk sw_in_track tau_samp_${lv}_ps] * 1e-12}]
    }
    return $p
}

proc write_params {p noise} {
    global dir
    dict set p noise $noise
    set path [file join $dir params.txt]
    set f [open $path w]
    dict for {k v} $p { puts $f "$k $v" }
    close $f
    return $path
}

# the parameters as figures, in the units of the datasheet
proc print_params {p} {
    global lsb
    puts [format "alpha = %.4f" [dict get $p alpha]]
    puts [format "vos_in_mv = %.4f" [expr {[dict get $p vos_in] * 1e3}]]
    puts [format "vos_in_lsb = %.4f" [expr {[dict get $p vos_in] / $lsb}]]
    puts [format "e_up_lsb = %.4f" [expr {[dict get $p e_up] / $lsb}]]
    puts [format "e_dn_lsb = %.4f" [expr {[dict get $p e_dn] / $lsb}]]
    puts [format "t_samp_ps = %.2f" [expr {[dict get $p t_samp] * 1e12}]]
    puts [format "sigma_ktc_uv = %.2f" [expr {[dict get $p sigma_ktc] * 1e6}]]
    puts [format "sigma_comp_uv = %.2f" [expr {[dict get $p sigma_comp] * 1e6}]]
    puts [format "t_dec_1m_ns = %.4f" [expr {[dict get $p t_dec_1m] * 1e9}]]
    puts [format "tau_regen_ps = %.2f" [expr {[dict get $p tau_regen] * 1e12}]]
    puts [format "tau_dac_ps = %.2f" [expr {[dict get $p tau_dac] * 1e12}]]
    for {set k 0} {$k < 10} {incr k} {
        puts [format "werr%d_lsb = %.4f" $k [expr {[dict get $p w$k] - 2 ** $k}]]
    }
}

proc run_model {params args} {
    global model seed dir vdd
    set out [file join $dir codes.dat]
    if {[catch {exec $model +params=$params +seed=$seed +vref=$vdd +out=$out {*}$args > [file join $dir model.log] 2>@1} err]} {
        fail "the model failed: $err (see [file join $dir model.log])"
    }
    return $out
}

# A whole-converter deck (bench/NAME.sp) started in the background, beside the block runs: {pipe log}.
proc start {name} {
    global dir
    set path [deck $name]
    set log [file join $dir blocks $name.log]
    set wd [pwd]
    cd [file join $dir blocks]
    set pipe [open [list | ngspice -b $path >& $log] w]
    cd $wd
    return [list $pipe $log]
}

# Its end: the log's figures checked, its record (NAME.dat) read as the staircase post reads it, count conversions.
proc finish {name pipe log {count {}}} {
    global dir vdd
    if {[catch {close $pipe} err]} { fail "$name: ngspice failed: $err (see $log)" }
    figures $name $log
    if {[catch {::breve::staircase::record [file join $dir blocks $name.dat] $vdd $count} rec]} { fail "$name: $rec" }
    return $rec
}

# The model, noise off, on a steps file: its first `words` codes (args: more plusargs).
proc model_words {p steps words args} {
    set codes [run_model [write_params $p 0] +stim=steps +steps=$steps +words=$words {*}$args]
    if {[catch {::breve::codes::read $codes} model_codes]} { fail "model record: $model_codes" }
    if {[llength $model_codes] != $words} { fail "model record: [llength $model_codes] words, $words expected" }
    return $model_codes
}

switch -- [lindex $argv 0] {
    sndr {
        set p [blocks]
        print_params $p
        set codes [run_model [write_params $p 1] +stim=sine +cycles=$cycles +points=$points +words=$points +dbfs=$dbfs]
        if {[catch {::breve::sndr::measure [set c [::breve::codes::read $codes]] $cycles} r]} { fail "SNDR: $r" }
        # the spectrum, for the datasheet's plot: bin and power over the signal's, dBc
        set mean [expr {[tcl::mathop::+ {*}$c] / double([llength $c])}]
        set pw [::breve::sndr::power [lmap x $c { expr {$x - $mean} }]]
        set sig [lindex $pw $cycles]
        set f [open [file join $dir spectrum.dat] w]
        puts $f "# bin dBc (model, $points points, signal in bin $cycles)"
        for {set k 1} {$k < [llength $pw]} {incr k} {
            puts $f [format "%d %.2f" $k [expr {10.0 * log10(max([lindex $pw $k], 1e-30) / $sig)}]]
        }
        close $f
        puts "note: comparator noise is an estimate from .noise (bench/comp_noise.sp)"
        puts [format "sfdr_db = %.3f" [dict get $r sfdr_db]]
        puts [format "enob = %.3f" [dict get $r enob]]
        puts [format "sndr_db = %.3f" [dict get $r sndr_db]]
        # offset and gain error from the same record (R17): an ideal quantiser reads the mean code 511.5 and the
        # sine's own amplitude, 10^(dbfs/20) x 512 codes
        puts [format "offset_err_lsb = %.4f" [expr {[dict get $r mean] - 511.5}]]
        puts [format "gain_err_pct = %.4f" [expr {100.0 * ([dict get $r amplitude] / (10.0 ** ($dbfs / 20.0) * 512.0) - 1.0)}]]
    }
    agree {
        # the transistor staircase runs beside the block runs
        lassign [start staircase] pipe slog
        set p [blocks]
        set rec [finish staircase $pipe $slog]
        set rows [::breve::staircase::rows [dict get $rec words]]
        set spice_codes [lmap row $rows { lindex $row 1 }]
        # the model on the deck's levels and times (bench/staircase.sp: ts_k, 1 ns steps, codes at their centres)
        set levels $::breve::levels
        set steps [file join $dir steps.txt]
        set f [open $steps w]
        puts $f "0 [expr {([lindex $levels end] + 0.5) * $lsb}]"
        for {set k 0} {$k < 6} {incr k} {
            set ts [expr {(52.5 + 24 * $k) * $tclk + 3e-9 + 0.5e-9}]
            puts $f "$ts [expr {([lindex $levels $k] + 0.5) * $lsb}]"
        }
        close $f
        print_params $p
        set model_codes [model_words $p $steps [llength $spice_codes]]
        foreach s $spice_codes m $model_codes r $rows {
            puts [format "conversion %2d: level %4d  transistors %4d  model %4d" [lindex $r 0] [lindex $r 2] $s $m]
        }
        if {[catch {::breve::codes::diff_max $model_codes $spice_codes} d]} { fail "agreement: $d" }
        puts "diff_max_lsb = $d"
    }
    nyquist {
        # the transistors on the sine run beside the block runs
        lassign [start nyquist] pipe nlog
        set p [blocks]
        set rec [finish nyquist $pipe $nlog [expr {$nyq + 1}]]
        set spice_codes [lmap w [dict get $rec words] { lindex $w 1 }]
        # the model on the sine as the transistors' VIN pin had it at each sampling edge (conversion n's clock edge at
        # (52.5 + 12 n) T): its level, slope and curvature there (central differences over 1 ns), a line from 1 ns
        # before the edge; before them the warm-up's mid-scale
        set t [lindex [dict get $rec cols] 0]
        set vpin [lindex [dict get $rec cols] 12]
        set steps [file join $dir steps.txt]
        set f [open $steps w]
        puts $f "0 [expr {$vdd / 2.0}]"
        set at {}
        set t_samp [dict get $p t_samp]
        for {set n 1} {$n <= $nyq} {incr n} {
            set te [expr {(52.5 + 12 * $n) * $tclk}]
            if {[catch {
                set v [::breve::wave::value_at $t $vpin $te]
                set va [::breve::wave::value_at $t $vpin [expr {$te - 1e-9}]]
                set vb [::breve::wave::value_at $t $vpin [expr {$te + 1e-9}]]
            } err]} { fail "nyquist: VIN at conversion $n: $err" }
            set sl [expr {($vb - $va) / 2e-9}]
            set cv [expr {($vb - 2.0 * $v + $va) / 1e-18}]
            # the table's level and slope: that line carried to the top switch's opening, t_samp after the edge (the
            # pin itself steps there, as the switches let go)
            lappend at [list [expr {$v + $sl * $t_samp + $cv * $t_samp ** 2 / 2.0}] [expr {$sl + $cv * $t_samp}]]
            puts $f "[expr {$te - 1e-9}] [expr {$v - $sl * 1e-9 + $cv * 1e-18 / 2.0}] [expr {$sl - $cv * 1e-9}] $cv"
        }
        close $f
        print_params $p
        set samples [file join $dir samples.dat]
        set model_codes [model_words $p $steps [llength $spice_codes] +samples=$samples]
        if {[catch {::breve::codes::samples $samples [llength $model_codes]} vs]} { fail "model samples: $vs" }
        # conversion 0 is the warm-up at mid-scale: not compared
        set spice_codes [lrange $spice_codes 1 end]
        set model_codes [lrange $model_codes 1 end]
        set vs [lrange $vs 1 end]
        puts [format "VIN and its slope where the top switch opens, t_samp = %.0f ps after the CLK edge (from the pin over" \
            [expr {$t_samp * 1e12}]]
        puts "the edge +/- 1 ns, as the model takes it); the model's sample (its vs); both codes:"
        puts "conversion  VIN/VREF  VIN/LSB  slope LSB/ns  model sample/LSB  transistors  model  difference"
        set n 1
        foreach s $spice_codes m $model_codes in $at x $vs {
            lassign $in v sl
            puts [format "%10d  %8.4f  %7.1f  %+12.2f  %16.2f  %11d  %5d  %+10d" $n [expr {$v / $vdd}] \
                [expr {$v / $lsb}] [expr {$sl / $lsb * 1e-9}] [expr {$x / $lsb}] $s $m [expr {$m - $s}]]
            incr n
        }
        if {[catch {::breve::codes::diff_max $model_codes $spice_codes} dn]} { fail "agreement near Nyquist: $dn" }
        puts "nyq_diff_max_lsb = $dn"
    }
    linearity {
        set p [blocks]
        print_params $p
        set n [expr {256 * 1024}]
        set codes [run_model [write_params $p 1] +stim=ramp +points=$n +words=$n]
        if {[catch {::breve::linearity::ramp [::breve::codes::read $codes]} r]} { fail "linearity: $r" }
        ::breve::linearity::to_file $r [file join $dir linearity.dat]
        foreach k {dnl_min dnl_max inl_min inl_max} {
            puts [format "%s_lsb = %.4f" $k [dict get $r $k]]
        }
        puts "missing_codes = [llength [dict get $r missing]]"
    }
    default { fail "usage: model/bench.tcl sndr|agree|nyquist|linearity" }
}
