package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. .. tools trim_table.tcl]

# a pass file whose drop follows a given curve of the imbalance, plus aux * step
proc write_pass {path curve step entries} {
    set file [open $path w]
    for {set k 0} {$k < 18} {incr k} {
        set c [expr {$k < 2 ? 7 : $k - 2}]
        set d [trim::imbalance $c]
        set drop [expr "$curve + [lindex $entries $c] * $step"]
        puts $file [format "%d %g %d 0 0 0 -0.0002 %.9f -0.036 0 0" $k [expr {1e-7 * $k}] $c [expr {-0.0002 - $drop}]]
    }
    close $file
    return $path
}

set dir [makeDirectory trim_cases]
set step 0.00024
set zeros [lrepeat 16 0]
set known [lrepeat 16 64]
# drop of 0.600 pC on 16 pF at mid-scale, 24.7 mV less at the ends
set dip {0.0375 - 0.0247 * ($d / 480.0) ** 2}
set bump {0.0128 + 0.0247 * ($d / 480.0) ** 2}

proc solved {curve} {
    global dir step zeros known
    set cleared [trim::drops [trim::read_pass [write_pass $dir/a.txt $curve $step $zeros]]]
    set loaded [trim::drops [trim::read_pass [write_pass $dir/b.txt $curve $step $known]]]
    return [trim::solve $cleared $loaded 0.87]
}

test known_table {a dip of 24.7 mV needs about 103 steps at the ends and none mid-scale} -body {
    lassign [solved $dip] entries gains spread
    list [lindex $entries 0] [lindex $entries 15] [expr {min([lindex $entries 7], [lindex $entries 8])}] [expr {$spread < $step}]
} -result {103 103 0 1}

test known_gain {the end codes expand by 24.7 mV over 0.87 V} -body {
    lassign [solved $dip] entries gains
    list [lindex $gains 0] [lindex $gains 15] [lindex $gains 8]
} -result {7 7 0}

test flipped_curve {a bump is trimmed at mid-scale instead, with negative gains} -body {
    lassign [solved $bump] entries gains spread
    list [lindex $entries 0] [expr {[lindex $entries 7] > 95}] [lindex $gains 0] [expr {$spread < $step}]
} -result {0 1 -7 1}

test equalised {every trimmed drop lies within one step} -body {
    lassign [solved $dip] entries
    set drops [trim::drops [trim::read_pass [write_pass $dir/c.txt $dip $step $entries]]]
    expr {[measure::spread [dict values $drops]] <= $step}
} -result 1

# a drop model with a per-code aux step (1 % more per 480 units squared of imbalance)
# and 1.9 steps of overhead for every set aux bit
proc model_drop {c entry} {
    global step dip
    set d [trim::imbalance $c]
    set code_step [expr {$step * (1 + 0.01 * ($d / 480.0) ** 2)}]
    return [expr "$dip + $code_step * ($entry + 1.9 * [trim::set_bits $entry])"]
}

proc model_pass {entries} {
    set result [dict create]
    for {set c 0} {$c < 16} {incr c} { dict set result $c [model_drop $c [lindex $entries $c]] }
    return $result
}

test overhead_found {the overhead of each set bit is found from a check pass} -body {
    set entries [lmap c {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} { expr {(37 * $c + 5) % 120} }]
    set found [trim::fit_overhead [model_pass $zeros] [model_pass $known] [model_pass $entries] $entries]
    expr {abs($found - 1.9) < 0.011}
} -result 1

test resolve_overhead {with that overhead the resolved drops lie within one and a half steps} -body {
    lassign [trim::resolve [model_pass $zeros] [model_pass $known] 1.9] entries spread
    set drops [dict values [model_pass $entries]]
    list [expr {abs($spread - [measure::spread $drops]) < 1e-9}] [expr {$spread < 1.5 * $step}] [expr {[lindex $entries 0] < 103}]
} -result {1 1 1}

test resolve_ignoring_overhead {the same codes trimmed as if there were no overhead miss by several steps} -body {
    lassign [trim::resolve [model_pass $zeros] [model_pass $known] 0.0] entries
    expr {[measure::spread [dict values [model_pass $entries]]] > 3 * $step}
} -result 1

test missing_file {a missing simulation output fails} -body {
    trim::read_pass $dir/absent.txt
} -returnCodes error -match glob -result {*}

test garbled_file {a garbled simulation output fails} -body {
    trim::read_pass [file join [file dirname [info script]] .. cases conversions_garbled.txt]
} -returnCodes error -match glob -result {garbled*}

test short_file {a simulation that stopped early fails} -body {
    set path [write_pass $dir/short.txt $dip $step $zeros]
    set file [open $path]; set rows [lrange [split [string trim [read $file]] \n] 0 9]; close $file
    set file [open $path w]; puts $file [join $rows \n]; close $file
    trim::read_pass $path
} -returnCodes error -match glob -result {*10 conversions*}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
