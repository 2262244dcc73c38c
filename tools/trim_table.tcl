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
    return [list $entries $gains $spread $steps]
}

# host write sequence: one "address data" pair a line, aux entries then fine-gain entries
proc trim::write_sequence {path entries gains} {
    set file [open $path w]
    for {set c 0} {$c < 16} {incr c} { puts $file "$c [lindex $entries $c]" }
    for {set c 0} {$c < 16} {incr c} { puts $file "[expr {16 + $c}] [expr {[lindex $gains $c] & 0x3f}]" }
    close $file
}

# whole trim at one corner: two passes in parallel (tables cleared, aux_known on every
# code), the solution, a check pass whose entries also give the aux dac's bit weights, the
# solution again from those weights, and a last pass that the bench reports. Returns the
# last pass's folder, the tables, the cleared pass's records and the predicted spread.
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
    set known_records [read_pass [deck::checked $known_dir]]
    set cleared [drops $cleared_records]
    set known [drops $known_records]

    set vres [expr {$deck::vref + [measure::mean [lmap r $cleared_records { dict get $r vres_apply }]]}]
    lassign [solve $cleared $known $vres] entries gains predicted

    # check pass, then every entry solved again from the bit weights it shows
    set check_dir [file join $dir trim_check]
    deck::write $check_dir $header $netlist [sequence_list $entries $gains] $options
    set check [drops [read_pass [deck::run $check_dir]]]
    set weights [fit_bits $cleared $known $check $entries]
    lassign [resolve $cleared $weights] entries predicted

    set final_dir [file join $dir trim_final]
    write_sequence [file join $dir host_writes.txt] $entries $gains
    deck::write $final_dir $header $netlist [sequence_list $entries $gains] $options
    deck::run $final_dir
    return [list $final_dir $entries $gains $cleared_records $predicted]
}

# drop added by each aux bit, by least squares over the known and check passes,
# where the drop each code adds over its cleared drop is the sum of its set bits
proc trim::fit_bits {cleared known check entries} {
    variable aux_known
    set rows {}
    foreach {pass code_entries} [list $known [lrepeat 16 $aux_known] $check $entries] {
        dict for {c drop} $pass {
            if {![dict exists $cleared $c]} continue
            set entry [lindex $code_entries $c]
            set bits [lmap b {0 1 2 3 4 5 6} { expr {($entry >> $b) & 1} }]
            lappend rows [list $bits [expr {$drop - [dict get $cleared $c]}]]
        }
    }

    # normal equations; a bit that no entry sets keeps its binary share of the others
    set used [lrepeat 7 0]
    foreach row $rows {
        for {set b 0} {$b < 7} {incr b} { if {[lindex $row 0 $b]} { lset used $b 1 } }
    }
    set normal [lrepeat 7 [lrepeat 7 0.0]]
    set rhs [lrepeat 7 0.0]
    foreach row $rows {
        lassign $row bits value
        for {set i 0} {$i < 7} {incr i} {
            if {![lindex $bits $i]} continue
            lset rhs $i [expr {[lindex $rhs $i] + $value}]
            for {set j 0} {$j < 7} {incr j} {
                if {[lindex $bits $j]} { lset normal $i $j [expr {[lindex $normal $i $j] + 1.0}] }
            }
        }
    }
    set known_index {}
    for {set i 0} {$i < 7} {incr i} { if {[lindex $used $i]} { lappend known_index $i } }
    if {6 ni $known_index} { error "the aux msb appears in no pass" }
    set reduced {}
    set reduced_rhs {}
    foreach i $known_index {
        lappend reduced [lmap j $known_index { lindex $normal $i $j }]
        lappend reduced_rhs [lindex $rhs $i]
    }
    set solution [solve_linear $reduced $reduced_rhs]
    set weights [lrepeat 7 ""]
    foreach i $known_index value $solution { lset weights $i $value }
    set msb [lindex $weights 6]
    for {set i 0} {$i < 7} {incr i} {
        if {[lindex $weights $i] eq ""} { lset weights $i [expr {$msb / (1 << (6 - $i))}] }
    }
    return $weights
}

# gaussian elimination with partial pivoting
proc trim::solve_linear {matrix rhs} {
    set n [llength $rhs]
    for {set i 0} {$i < $n} {incr i} { lset matrix $i [concat [lindex $matrix $i] [lindex $rhs $i]] }
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} { set pivot $i }
        }
        if {abs([lindex $matrix $pivot $k]) < 1e-12} { error "aux bit weights cannot be separated" }
        set row [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $k]
        lset matrix $k $row
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / [lindex $matrix $k $k]}]
            for {set j $k} {$j <= $n} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
        }
    }
    set result [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $n]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} { set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $result $j]}] }
        lset result $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $result
}

# entries from bit weights: each code takes the entry nearest a common target, and
# the target is placed for the least predicted spread
proc trim::resolve {cleared weights} {
    variable aux_max
    set added {}
    for {set a 0} {$a <= $aux_max} {incr a} {
        set sum 0.0
        for {set b 0} {$b < 7} {incr b} { if {($a >> $b) & 1} { set sum [expr {$sum + [lindex $weights $b]}] } }
        lappend added $sum
    }
    set base [lmap c [lsort -integer [dict keys $cleared]] { dict get $cleared $c }]
    if {[llength $base] != 16} { error "resolve needs all 16 coarse codes, got [llength $base]" }
    set top [tcl::mathfunc::max {*}$base]
    set step [expr {[lindex $weights 6] / 64.0}]
    set best ""
    for {set k 0} {$k <= 40} {incr k} {
        set target [expr {$top + $k * $step / 10.0}]
        set entries {}
        set predicted {}
        foreach a $base {
            set choice 0
            set error Inf
            for {set e 0} {$e <= $aux_max} {incr e} {
                set miss [expr {abs($a + [lindex $added $e] - $target)}]
                if {$miss < $error} { set error $miss; set choice $e }
            }
            lappend entries $choice
            lappend predicted [expr {$a + [lindex $added $choice]}]
        }
        set spread [measure::spread $predicted]
        if {$best eq "" || $spread < [lindex $best 1]} { set best [list $entries $spread] }
    }
    if {[tcl::mathfunc::max {*}[lindex $best 0]] >= $aux_max} { error "aux range exhausted: [lindex $best 0]" }
    return $best
}

# flat address and data list of the host writes
proc trim::sequence_list {entries gains} {
    set result {}
    for {set c 0} {$c < 16} {incr c} { lappend result $c [lindex $entries $c] }
    for {set c 0} {$c < 16} {incr c} { lappend result [expr {16 + $c}] [expr {[lindex $gains $c] & 0x3f}] }
    return $result
}
