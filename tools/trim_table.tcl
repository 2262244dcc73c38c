# aux and fine-gain tables from the whole converter's reservoir charge per coarse code
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] converter_deck.tcl]

namespace eval trim {
    variable aux_known 64
    variable aux_max 127
}

# per-conversion records of one converter pass; the first two conversions are warm-up
proc trim::read_pass {path} {
    set names {index t_sample coarse fine_n fine_p dout vres_start vres_apply vres_end residue_before residue_after}
    set file [open $path]
    set rows [split [string trim [read $file]] \n]
    close $file
    set records {}
    foreach row $rows {
        if {[llength $row] != [llength $names]} { error "garbled row in $path: '$row'" }
        foreach value $row {
            if {![string is double -strict $value]} { error "garbled value in $path: '$row'" }
        }
        set record {}
        foreach name $names value $row { dict set record $name $value }
        lappend records $record
    }
    if {[llength $records] < 18} { error "$path has [llength $records] conversions, 18 expected" }
    return [lrange $records 2 17]
}

# drop of vres from the sample to the end of apply, in volts, per coarse code
proc trim::drops {records} {
    set result [dict create]
    foreach record $records {
        set code [expr {int([dict get $record coarse])}]
        dict set result $code [expr {[dict get $record vres_start] - [dict get $record vres_apply]}]
    }
    return $result
}

# dac imbalance of coarse code c in units
proc trim::imbalance {c} {
    return [expr {32 * (2 * $c - 15)}]
}

# drop = alpha + gamma * D - beta * D^2 over the codes present
proc trim::fit_drop {drops} {
    set n 0
    foreach key {s0 s1 s2 s3 s4 t0 t1 t2} { set $key 0.0 }
    dict for {code drop} $drops {
        set d [expr {[imbalance $code] / 480.0}]
        set s0 [expr {$s0 + 1}]
        set s1 [expr {$s1 + $d}]
        set s2 [expr {$s2 + $d * $d}]
        set s3 [expr {$s3 + $d ** 3}]
        set s4 [expr {$s4 + $d ** 4}]
        set t0 [expr {$t0 + $drop}]
        set t1 [expr {$t1 + $drop * $d}]
        set t2 [expr {$t2 + $drop * $d * $d}]
        incr n
    }
    if {$n < 3} { error "charge curve needs three coarse codes, got $n" }
    lassign [solve3 [list [list $s0 $s1 $s2] [list $s1 $s2 $s3] [list $s2 $s3 $s4]] [list $t0 $t1 $t2]] alpha gamma beta
    return [list $alpha [expr {$gamma / 480.0}] [expr {-$beta / 480.0 / 480.0}]]
}

# three linear equations by cramer's rule
proc trim::solve3 {matrix rhs} {
    set det [det3 $matrix]
    if {abs($det) < 1e-30} { error "charge curve fit is singular" }
    set result {}
    for {set column 0} {$column < 3} {incr column} {
        set swapped $matrix
        for {set row 0} {$row < 3} {incr row} { lset swapped $row $column [lindex $rhs $row] }
        lappend result [expr {[det3 $swapped] / $det}]
    }
    return $result
}

proc trim::det3 {m} {
    lassign $m r0 r1 r2
    lassign $r0 a b c
    lassign $r1 d e f
    lassign $r2 g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

# aux entries that equalise the drop, the fine-gain entries, and the predicted spread.
# cleared and known are drops per code with the tables cleared and with aux_known on every code.
proc trim::solve {cleared known vres} {
    variable aux_known
    variable aux_max
    set fit [fit_drop $cleared]
    lassign $fit alpha gamma beta

    # per-code aux step, from the two passes; a code missing from a pass takes the fit
    set steps {}
    set base {}
    for {set c 0} {$c < 16} {incr c} {
        set d [imbalance $c]
        set modelled [expr {$alpha + $gamma * $d - $beta * $d * $d}]
        set a [expr {[dict exists $cleared $c] ? [dict get $cleared $c] : $modelled}]
        lappend base $a
        if {[dict exists $known $c] && [dict exists $cleared $c]} {
            lappend steps [expr {([dict get $known $c] - $a) / $aux_known}]
        } else {
            lappend steps ""
        }
    }
    set measured [lsearch -all -inline -not -exact $steps ""]
    if {[llength $measured] == 0} { error "no code appears in both trim passes" }
    set mean_step [expr {[tcl::mathop::+ {*}$measured] / [llength $measured]}]
    if {$mean_step <= 0} { error "aux code does not add to the drop: step $mean_step V" }
    set steps [lmap s $steps { expr {$s eq "" ? $mean_step : $s} }]

    # target drop at or above the largest, placed for the least rounding spread
    set top [tcl::mathfunc::max {*}$base]
    set best ""
    for {set k 0} {$k <= 20} {incr k} {
        set target [expr {$top + $k * $mean_step / 20.0}]
        set entries {}
        set predicted {}
        foreach a $base s $steps {
            set entry [expr {max(0, min($aux_max, int(round(($target - $a) / $s))))}]
            lappend entries $entry
            lappend predicted [expr {$a + $entry * $s}]
        }
        set spread [measure::spread $predicted]
        if {$best eq "" || $spread < [lindex $best 1]} { set best [list $entries $spread] }
    }
    lassign $best entries spread
    if {[tcl::mathfunc::max {*}$entries] >= $aux_max} { error "aux range exhausted: $entries" }

    # fine-weight expansion equals the drop each code lacks against mid-scale
    set gains {}
    for {set c 0} {$c < 16} {incr c} {
        set d [imbalance $c]
        lappend gains [expr {max(-32, min(31, int(round(256.0 * $beta * $d * $d / $vres))))}]
    }
    return [list $entries $gains $spread]
}

# host write sequence: one "address data" pair a line, aux entries then fine-gain entries
proc trim::write_sequence {path entries gains} {
    set file [open $path w]
    foreach {address data} [sequence_list $entries $gains] { puts $file "$address $data" }
    close $file
}

# whole trim at one corner: two passes in parallel (tables cleared, aux_known on every
# code), the solution, a check pass that gives the aux dac's overhead for each set bit,
# the solution again with that overhead, and a last pass that the bench reports. Returns
# the last pass's folder, the tables, the cleared pass's records, the predicted spread and
# the overhead.
proc trim::run {dir header netlist options} {
    variable aux_known
    set cleared_dir [file join $dir trim_cleared]
    set known_dir [file join $dir trim_known]
    set writes {}
    for {set c 0} {$c < 16} {incr c} { lappend writes $c $aux_known }
    deck::write $cleared_dir $header $netlist {} $options
    deck::write $known_dir $header $netlist $writes $options
    catch {exec sh -c "(cd '$cleared_dir' && ngspice -b converter.sp > ngspice.log 2>&1) & (cd '$known_dir' && ngspice -b converter.sp > ngspice.log 2>&1) & wait"}
    set cleared_records [read_pass [deck::checked $cleared_dir]]
    set cleared [drops $cleared_records]
    set known [drops [read_pass [deck::checked $known_dir]]]

    set vres [expr {$deck::vref + [measure::mean [lmap r $cleared_records { dict get $r vres_apply }]]}]
    lassign [solve $cleared $known $vres] entries gains

    # check pass, then every entry solved again with the overhead it shows
    set check_dir [file join $dir trim_check]
    deck::write $check_dir $header $netlist [sequence_list $entries $gains] $options
    set check [drops [read_pass [deck::run $check_dir]]]
    set overhead [fit_overhead $cleared $known $check $entries]
    lassign [resolve $cleared $known $overhead] entries predicted

    set final_dir [file join $dir trim_final]
    write_sequence [file join $dir host_writes.txt] $entries $gains
    deck::write $final_dir $header $netlist [sequence_list $entries $gains] $options
    deck::run $final_dir
    return [list $final_dir $entries $gains $cleared_records $predicted $overhead]
}

proc trim::set_bits {entry} {
    set count 0
    for {set b 0} {$b < 7} {incr b} { incr count [expr {($entry >> $b) & 1}] }
    return $count
}

# drop of code c with aux entry a: the known pass fixes each code's own aux step, and every
# set bit adds overhead steps (driver charge) on top of its binary weight
proc trim::aux_drop {cleared known overhead c entry} {
    variable aux_known
    set base [dict get $cleared $c]
    set per_known [expr {[dict get $known $c] - $base}]
    set steps [expr {$entry + $overhead * [set_bits $entry]}]
    return [expr {$base + $per_known * $steps / ($aux_known + $overhead * [set_bits $aux_known])}]
}

# overhead in aux steps for each set bit, by least squares over the check pass
proc trim::fit_overhead {cleared known check entries} {
    set best ""
    for {set k 0} {$k <= 800} {incr k} {
        set overhead [expr {$k * 0.01}]
        set error 0.0
        dict for {c drop} $check {
            if {![dict exists $cleared $c] || ![dict exists $known $c]} continue
            set error [expr {$error + ($drop - [aux_drop $cleared $known $overhead $c [lindex $entries $c]]) ** 2}]
        }
        if {$best eq "" || $error < [lindex $best 1]} { set best [list $overhead $error] }
    }
    return [lindex $best 0]
}

# entries from the overhead model: each code takes the entry nearest a common target,
# and the target is placed for the least predicted spread
proc trim::resolve {cleared known overhead} {
    variable aux_max
    set codes [lsort -integer [dict keys $cleared]]
    if {[llength $codes] != 16 || [dict size $known] != 16} { error "resolve needs all 16 coarse codes in both passes" }
    set tables {}
    foreach c $codes { lappend tables [lmap e [lseq_aux] { aux_drop $cleared $known $overhead $c $e }] }
    set top [tcl::mathfunc::max {*}[dict values $cleared]]
    set step [expr {([tcl::mathfunc::max {*}[dict values $known]] - $top) / 64.0}]
    set best ""
    for {set k 0} {$k <= 60} {incr k} {
        set target [expr {$top + $k * abs($step) / 10.0}]
        set entries {}
        set predicted {}
        foreach table $tables {
            set choice 0
            set miss Inf
            set e 0
            foreach drop $table {
                if {abs($drop - $target) < $miss} { set miss [expr {abs($drop - $target)}]; set choice $e }
                incr e
            }
            lappend entries $choice
            lappend predicted [lindex $table $choice]
        }
        set spread [measure::spread $predicted]
        if {$best eq "" || $spread < [lindex $best 1]} { set best [list $entries $spread] }
    }
    if {[tcl::mathfunc::max {*}[lindex $best 0]] >= $aux_max} { error "aux range exhausted: [lindex $best 0]" }
    return $best
}

proc trim::lseq_aux {} {
    variable aux_max
    set result {}
    for {set e 0} {$e <= $aux_max} {incr e} { lappend result $e }
    return $result
}

# flat address and data list of the host writes
proc trim::sequence_list {entries gains} {
    set result {}
    for {set c 0} {$c < 16} {incr c} { lappend result $c [lindex $entries $c] }
    for {set c 0} {$c < 16} {incr c} { lappend result [expr {16 + $c}] [expr {[lindex $gains $c] & 0x3f}] }
    return $result
}
