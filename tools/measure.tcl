# figures of the converter bench from its per-conversion records
namespace eval measure {}

# least-squares line y = offset + gain * x
proc measure::fit_line {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} { error "fit needs two or more pairs, got $n" }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$n * $sxx - $sx * $sx}]
    if {$denominator == 0} { error "fit needs two distinct inputs" }
    set gain [expr {($n * $sxy - $sx * $sy) / $denominator}]
    set offset [expr {($sy - $gain * $sx) / $n}]
    return [list $offset $gain]
}

# residuals of codes about their fitted line, in lsb
proc measure::residuals {levels codes} {
    lassign [fit_line $levels $codes] offset gain
    set result {}
    foreach x $levels y $codes { lappend result [expr {$y - ($offset + $gain * $x)}] }
    return $result
}

# largest code error after gain and offset removal
proc measure::code_error {levels codes} {
    set worst 0.0
    foreach r [residuals $levels $codes] { set worst [expr {max($worst, abs($r))}] }
    return $worst
}

# levels converted in order and within limit lsb of the fitted line: each code, taken in the
# order of the levels, lies above the code of the next lower level
proc measure::levels_converted {levels codes {limit 4.0}} {
    set residuals [residuals $levels $codes]
    set count 0
    set previous ""
    foreach k [lsort -real -indices $levels] {
        set code [lindex $codes $k]
        if {abs([lindex $residuals $k]) <= $limit && ($previous eq "" || $code > $previous)} { incr count }
        set previous $code
    }
    return $count
}

# conversions from index first on whose first coarse decision (the code's top bit) went against
# the last coarse decision of the conversion before (its lowest bit), in coarse codes converted
# one after another
proc measure::coarse_flips {codes first} {
    if {$first < 1 || $first >= [llength $codes]} { error "no conversion from $first with one before it in '$codes'" }
    set count 0
    for {set k $first} {$k < [llength $codes]} {incr k} {
        set code [lindex $codes $k]
        set before [lindex $codes [expr {$k - 1}]]
        foreach value [list $code $before] {
            if {![string is integer -strict $value] || $value < 0 || $value > 15} { error "no coarse code: '$value'" }
        }
        if {(($code >> 3) & 1) != ($before & 1)} { incr count }
    }
    return $count
}

# max minus min
proc measure::spread {values} {
    if {[llength $values] == 0} { error "no values to spread" }
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

# differential span in volts of the 1024 codes, from the fitted codes per volt
proc measure::span {levels codes} {
    lassign [fit_line $levels $codes] offset gain
    if {$gain <= 0} { error "codes fall with the input: gain $gain" }
    return [expr {1024.0 / $gain}]
}

# code plus the final residue: coarse code c, fine decisions (1 raises the n side,
# 32r first), the residue after the last step in lsb, and the fine-gain entry
proc measure::fractional_code {c decisions residue entry} {
    set fine 0.0
    foreach d $decisions w {32 16 8 4 4 2 1} {
        set fine [expr {$fine + ($d ? $w : -$w)}]
    }
    return [expr {64 * $c - 480 + 511.5 + (1.0 + $entry / 256.0) * ($fine + $residue)}]
}

proc measure::mean {values} {
    if {[llength $values] == 0} { error "no values to average" }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# largest absolute value
proc measure::largest_magnitude {values} {
    if {[llength $values] == 0} { error "no values to take the largest of" }
    set worst 0.0
    foreach value $values { set worst [expr {max($worst, abs($value))}] }
    return $worst
}

# largest absolute difference of two lists taken pair by pair
proc measure::worst_difference {first second} {
    if {[llength $first] == 0 || [llength $first] != [llength $second]} {
        error "differences need two lists of one length, got [llength $first] and [llength $second]"
    }
    return [largest_magnitude [lmap a $first b $second { expr {$a - $b} }]]
}

# rms difference between two converters' code errors on the same levels, each after its own
# gain and offset removal
proc measure::model_rms {levels codes model_codes} {
    if {[llength $model_codes] != [llength $codes]} {
        error "model gave [llength $model_codes] codes for [llength $codes] levels"
    }
    set sum 0.0
    foreach r [residuals $levels $codes] m [residuals $levels $model_codes] { set sum [expr {$sum + ($r - $m) ** 2}] }
    return [expr {sqrt($sum / [llength $codes])}]
}
