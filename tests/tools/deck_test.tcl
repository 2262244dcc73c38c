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

set dir [makeDirectory deck_cases]
proc write_table {path} {
    set table {}
    set k 0
    foreach corner {typ slow fast} {
        foreach group {seg fine aux csw track rechg range_hiz clk_cmp cclk} {
            dict set table $corner $group [list [expr {0.5 + 0.01 * $k}] [expr {0.7 + 0.01 * $k}]]
            incr k
        }
    }
    flow::write_port_delays $path $table "make port-delays"
    return $path
}
set table [write_table $dir/delays.txt]
set file [open [file join $deck::root benches converter.sp]]
set bench [read $file]
close $file

test routed_models {the slow corner's seg delays less the co-simulation's 10 ps, as d_buffer delays} -body {
    set deck [deck::routed_outputs $bench $table slow]
    regexp -inline -line {^\.model routed_seg .*$} $deck
} -result {{.model routed_seg d_buffer(rise_delay=5.8000e-10 fall_delay=7.8000e-10)}}

test routed_corner {the fast corner's strobe delays come from its own columns} -body {
    set deck [deck::routed_outputs $bench $table fast]
    regexp -inline -line {^\.model routed_cclk .*$} $deck
} -result {{.model routed_cclk d_buffer(rise_delay=7.5000e-10 fall_delay=9.5000e-10)}}

test routed_every_output {every one of the 62 outputs into the blocks passes a buffer, and a_out takes the delayed nodes} -body {
    set deck [deck::routed_outputs $bench $table typ]
    regexp {\na_out \[([^\]]*)\]} $deck -> inputs
    list [llength [regexp -all -inline -line {^a_routed_\S+ (\S+) \1_routed routed_\S+$} $deck]] \
        [llength [lsearch -all -inline -not -glob [lsearch -all -inline -not -exact $inputs +] *_routed]]
} -result {124 0}

test routed_unknown_output {an output of the bench outside the groups fails} -body {
    deck::routed_outputs [string map {"a_out \[track_d " "a_out \[track_d extra_d "} $bench] $table typ
} -returnCodes error -match glob -result {*belongs to no routed group*}

test routed_missing_output {an output of a group that the bench leaves out fails} -body {
    deck::routed_outputs [string map {"a_out \[track_d " "a_out \["} $bench] $table typ
} -returnCodes error -match glob -result {*every routed output exactly once*}

test routed_no_corner {a corner the table lacks fails} -body {
    deck::routed_outputs $bench $table nominal
} -returnCodes error -match glob -result {no routed port delays*}

test routed_too_short {a delay below the co-simulation's own fails} -body {
    set text [string map {"seg 0.500" "seg 0.005"} [exec cat $table]]
    set file [open $dir/short.txt w]
    puts $file $text
    close $file
    deck::routed_outputs $bench $dir/short.txt typ
} -returnCodes error -match glob -result {*shorter than the co-simulation's own*}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
