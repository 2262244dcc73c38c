package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. .. tools converter_deck.tcl]

proc pwl_times {line} {
    regexp {pwl\((.*)\)} $line -> points
    set times {}
    foreach {time value} $points { lappend times $time }
    return $times
}

test outer_levels {the outer levels lie 2 lsb of full scale beyond 0.9 V, one each side} -body {
    set volts [lmap x [lrange [deck::levels] $deck::warmup end] { expr {$x * $deck::lsb} }]
    list [format %.5f [lindex $volts 0]] [format %.5f [lindex $volts end]] [llength $volts]
} -result {-0.90352 0.90352 16}

test levels_rise {every measured level lies above the one before} -body {
    set previous -Inf
    set falls 0
    foreach x [lrange [deck::levels] $deck::warmup end] {
        if {$x <= $previous} { incr falls }
        set previous $x
    }
    set falls
} -result 0

test levels_in_their_bins {each inner level lies inside its own coarse bin and off the integer grid} -body {
    set misses 0
    set c 0
    foreach x [lrange [deck::levels] $deck::warmup end] {
        if {$c > 0 && $c < 15} {
            if {floor(($x + 512) / 64.0) != $c || abs($x - round($x)) < 0.1} { incr misses }
        }
        incr c
    }
    set misses
} -result 0

test pwl_increasing {the level sources' time points rise strictly, past 1 us too} -body {
    set falls 0
    foreach line [split [deck::level_sources] \n] {
        set previous -1.0
        foreach time [pwl_times $line] {
            if {$time <= $previous} { incr falls }
            set previous $time
        }
    }
    set falls
} -result 0

test pwl_edge {the input edge of the last conversion is 100 ps long} -body {
    set times [pwl_times [lindex [split [deck::level_sources] \n] 0]]
    format %.1f [expr {([lindex $times end] - [lindex $times end-1]) * 1e12}]
} -result 100.0

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
