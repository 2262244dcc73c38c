# ideal frame of the converter: coarse levels, fine weights and decision paths
namespace eval sar {
    variable fine_weights {32 16 8 4 4 2 1}
    variable fine_bits {6 5 4 3 2 1 0}
}

# coarse level of code c in LSB about mid-scale
proc sar::coarse_level {c} {
    return [expr {64 * $c - 480}]
}

# fine decisions (1 raises the n side) for an input x in LSB within coarse code c
proc sar::fine_path {c x} {
    variable fine_weights
    set level [coarse_level $c]
    set decisions {}
    foreach w $fine_weights {
        set d [expr {$x > $level ? 1 : 0}]
        lappend decisions $d
        set level [expr {$level + ($d ? $w : -$w)}]
    }
    lappend decisions [expr {$x > $level ? 1 : 0}]
    return $decisions
}

# dac state that compares against transition t in coarse code c: the number of
# fine steps applied and their decisions, from the first step where t+-0.5 part
proc sar::transition_state {c t} {
    set above [fine_path $c [expr {$t + 0.5}]]
    set below [fine_path $c [expr {$t - 0.5}]]
    for {set k 0} {$k < 8} {incr k} {
        if {[lindex $above $k] != [lindex $below $k]} {
            return [lrange $above 0 [expr {$k - 1}]]
        }
    }
    error "transition $t is not resolved in coarse code $c"
}

# nominal level of a state in LSB
proc sar::state_level {c decisions} {
    variable fine_weights
    set level [coarse_level $c]
    foreach d $decisions w $fine_weights {
        if {$d eq ""} break
        set level [expr {$level + ($d ? $w : -$w)}]
    }
    return $level
}
