# aux and fine-gain tables from the whole converter's reservoir charge per coarse code
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] converter_deck.tcl]

namespace eval trim {
    variable aux_max 127
    # probe entries of the second pass, by coarse code: near the expected table, offset
    # the other way in each mirror pair so that every aux bit toggles across the codes
    variable probe {93 66 51 30 23 7 6 0 3 2 12 17 37 46 72 86}
    # a deeper common drop shrinks the span, so the shallowest target within this much of the
    # best predicted spread is taken, in volts
    variable spread_slack 0.05e-3
}

# per-conversion records of one converter pass; the first two conversions are warm-up
proc trim::read_pass {path} {
    set records [read_rows $path]
    if {[llength $records] < 18} { error "$path has [llength $records] conversions, 18 expected" }
    return [lrange $records 2 17]
}

# every record of a pass or of one part of it
proc trim::read_rows {path} {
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
    return $records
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
    set rows {}
    set rhs {}
    dict for {code drop} $drops {
        set d [expr {[imbalance $code] / 480.0}]
        lappend rows [list 1.0 $d [expr {$d * $d}]]
        lappend rhs $drop
    }
    if {[llength $rows] < 3} { error "charge curve needs three coarse codes, got [llength $rows]" }
    lassign [least_squares $rows $rhs] alpha gamma beta
    return [list $alpha [expr {$gamma / 480.0}] [expr {-$beta / 480.0 / 480.0}]]
}

# least squares by the normal equations and gaussian elimination with partial pivoting
proc trim::least_squares {rows rhs} {
    set n [llength [lindex $rows 0]]
    if {[llength $rows] < $n || [llength $rows] != [llength $rhs]} { error "least squares needs $n or more equations, got [llength $rows]" }
    set matrix {}
    for {set i 0} {$i < $n} {incr i} {
        set line {}
        for {set j 0} {$j < $n} {incr j} {
            set sum 0.0
            foreach row $rows { set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}] }
            lappend line $sum
        }
        set sum 0.0
        foreach row $rows value $rhs { set sum [expr {$sum + [lindex $row $i] * $value}] }
        lappend line $sum
        lappend matrix $line
    }

    # elimination
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} { set pivot $i }
        }
        set scale [expr {abs([lindex $matrix $k $k])}]
        foreach line $matrix { set scale [expr {max($scale, abs([lindex $line $k]))}] }
        if {abs([lindex $matrix $pivot $k]) <= 1e-12 * $scale || $scale == 0} { error "least squares is singular in unknown $k" }
        set line [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $k]
        lset matrix $k $line
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / [lindex $matrix $k $k]}]
            for {set j $k} {$j <= $n} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
        }
    }

    # back substitution
    set result [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $n]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} { set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $result $j]}] }
        lset result $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $result
}

# fine-gain entries: the fine-weight expansion equals the drop each code lacks against mid-scale
proc trim::gains {cleared vres} {
    lassign [fit_drop $cleared] alpha gamma beta
    set result {}
    for {set c 0} {$c < 16} {incr c} {
        set d [imbalance $c]
        lappend result [expr {max(-32, min(31, int(round(256.0 * $beta * $d * $d / $vres))))}]
    }
    return $result
}

# Aux charge model. Charge on the reservoir at the end of apply gives
#   (1 + kappa d^2) (drop - base) = (1 - drop / v0) * sum of cost_b over the set bits
# with base the drop of the same code with the table cleared, d the imbalance over 480
# units, v0 the reservoir at the sample, and cost_b the drop that bit b alone would give
# on a reservoir at 0 V (its capacitor, bottom-plate wiring and driver charge). kappa is
# the load of the raised segments on the reservoir, which is even in the imbalance.
proc trim::aux_cost {entry costs} {
    set sum 0.0
    for {set b 0} {$b < 7} {incr b} {
        if {($entry >> $b) & 1} { set sum [expr {$sum + [lindex $costs $b]}] }
    }
    return $sum
}

proc trim::predict {base kappa c v0 costs entry} {
    set load [expr {1 + $kappa * ([imbalance $c] / 480.0) ** 2}]
    set cost [aux_cost $entry $costs]
    return [expr {($cost + $base * $load) / ($load + $cost / $v0)}]
}

# bit costs and kappa by least squares over the probe pass; every argument is a dict by
# coarse code, entries a list by code. Returns the costs, kappa and the rms misfit in volts.
proc trim::fit_aux {cleared probed v0 entries} {
    set rows {}
    set rhs {}
    set codes {}
    dict for {c drop} $probed {
        if {![dict exists $cleared $c]} continue
        set rise [expr {$drop - [dict get $cleared $c]}]
        set row {}
        for {set b 0} {$b < 7} {incr b} {
            lappend row [expr {(([lindex $entries $c] >> $b) & 1) * (1 - $drop / [dict get $v0 $c])}]
        }
        lappend row [expr {-$rise * ([imbalance $c] / 480.0) ** 2}]
        lappend rows $row
        lappend rhs $rise
        lappend codes $c
    }
    if {[llength $rows] < 12} { error "aux fit needs 12 or more codes in both passes, got [llength $rows]" }
    set solution [least_squares $rows $rhs]
    set costs [lrange $solution 0 6]
    set kappa [lindex $solution 7]
    set sum 0.0
    foreach c $codes {
        set miss [expr {[predict [dict get $cleared $c] $kappa $c [dict get $v0 $c] $costs [lindex $entries $c]] - [dict get $probed $c]}]
        set sum [expr {$sum + $miss * $miss}]
    }
    foreach cost $costs b {0 1 2 3 4 5 6} {
        if {$cost <= 0} { error "aux bit $b adds no drop in the probe pass: $cost V" }
    }
    return [list $costs $kappa [expr {sqrt($sum / [llength $codes])}]]
}

# entries nearest one common target, placed for the least predicted spread.
# Returns the entries, the predicted drop of each code and the predicted spread.
proc trim::choose {cleared kappa v0 costs} {
    variable aux_max
    if {[dict size $cleared] != 16 || [dict size $v0] != 16} { error "the table needs all 16 coarse codes" }
    set tables {}
    for {set c 0} {$c < 16} {incr c} {
        set table {}
        for {set e 0} {$e <= $aux_max} {incr e} { lappend table [predict [dict get $cleared $c] $kappa $c [dict get $v0 $c] $costs $e] }
        lappend tables $table
    }
    set best [common_target $tables [tcl::mathfunc::max {*}[dict values $cleared]] [lindex $costs 0]]
    if {[tcl::mathfunc::max {*}[lindex $best 0]] >= $aux_max} { error "aux range exhausted: [lindex $best 0]" }
    return $best
}

# each code's entry nearest one common target, from a table a code of its drop by entry. The
# target steps down from top in twentieths of step, and the shallowest whose spread lies within
# spread_slack of the least is taken. Returns the entries, the drop of each code and the spread.
proc trim::common_target {tables top step} {
    variable spread_slack
    set candidates {}
    for {set k 0} {$k <= 200} {incr k} {
        set target [expr {$top + $k * $step / 20.0}]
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
        lappend candidates [list $entries $predicted [measure::spread $predicted]]
    }
    set least [tcl::mathfunc::min {*}[lmap candidate $candidates { lindex $candidate 2 }]]
    foreach candidate $candidates {
        if {[lindex $candidate 2] <= $least + $spread_slack} { return $candidate }
    }
}

# drops and sampled reservoir for all 16 codes: a code that no level reached (a coarse decision
# that mismatch moved into the next code) takes the fitted charge curve and the mean sample
proc trim::complete {drops starts} {
    if {[dict size $drops] < 12} { error "the charge curve needs 12 or more coarse codes, got [dict size $drops]" }
    lassign [fit_drop $drops] alpha gamma beta
    set mean [measure::mean [dict values $starts]]
    set bases [dict create]
    set samples [dict create]
    for {set c 0} {$c < 16} {incr c} {
        set d [imbalance $c]
        dict set bases $c [expr {[dict exists $drops $c] ? [dict get $drops $c] : $alpha + $gamma * $d - $beta * $d * $d}]
        dict set samples $c [expr {[dict exists $starts $c] ? [dict get $starts $c] : $mean}]
    }
    return [list $bases $samples]
}

# reservoir at the sample of each coarse code, in volts
proc trim::sampled {records} {
    set result [dict create]
    foreach record $records {
        dict set result [expr {int([dict get $record coarse])}] [expr {$deck::vref + [dict get $record vres_start]}]
    }
    return $result
}

# host write sequence: one "address data" pair a line, aux entries then fine-gain entries
proc trim::write_sequence {path entries gains} {
    set file [open $path w]
    foreach {address data} [sequence_list $entries $gains] { puts $file "$address $data" }
    close $file
}

# whole trim at one corner: a pass with the tables cleared and a probe pass side by side,
# the aux model fitted and the entries chosen from it, then the final pass, which the bench
# reports. Returns the final pass's folder, the tables, the cleared pass's records, the
# predicted drop of each code, the predicted spread and the model's rms misfit.
proc trim::run {dir header netlist options} {
    variable probe
    set cleared_dir [file join $dir trim_cleared]
    set probe_dir [file join $dir trim_probe]
    set writes {}
    for {set c 0} {$c < 16} {incr c} { lappend writes $c [lindex $probe $c] }
    deck::write $cleared_dir $header $netlist {} $options
    deck::write $probe_dir $header $netlist $writes $options
    lassign [deck::run $cleared_dir $probe_dir] cleared_path probe_path
    set cleared_records [read_pass $cleared_path]
    set probe_records [read_pass $probe_path]
    set cleared [drops $cleared_records]
    lassign [fit_aux $cleared [drops $probe_records] [sampled $probe_records] $probe] costs kappa misfit
    lassign [complete $cleared [sampled $cleared_records]] bases starts
    lassign [choose $bases $kappa $starts $costs] entries predicted spread

    set vres [expr {$deck::vref + [measure::mean [lmap r $cleared_records { dict get $r vres_apply }]]}]
    set gains [gains $cleared $vres]
    set final_dir [file join $dir trim_final]
    write_sequence [file join $dir host_writes.txt] $entries $gains
    deck::write $final_dir $header $netlist [sequence_list $entries $gains] $options
    deck::run $final_dir
    return [list $final_dir $entries $gains $cleared_records $predicted $spread $misfit]
}

# flat address and data list of the host writes
proc trim::sequence_list {entries gains} {
    set result {}
    for {set c 0} {$c < 16} {incr c} { lappend result $c [lindex $entries $c] }
    for {set c 0} {$c < 16} {incr c} { lappend result [expr {16 + $c}] [expr {[lindex $gains $c] & 0x3f}] }
    return $result
}
