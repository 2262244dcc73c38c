package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. .. tools dnl.tcl]

# synthetic bench output: unit weight 1/571 of vres, with some units changed
proc write_weights {path changes} {
    set unit [expr {1.0 / 571}]
    set nominal [concat [lrepeat 15 32] {32 16 8 4 4 2 1}]
    set units [concat $nominal $nominal]
    foreach {group delta} $changes { lset units $group [expr {[lindex $units $group] + $delta}] }
    set file [open $path w]
    puts $file "-1 -0.1 -0.1 -0.03"
    for {set k 0} {$k < 44} {incr k} {
        set rise [expr {[lindex $units $k] * $unit * 0.87}]
        if {$k < 22} {
            puts $file [format "%d %.9f -0.1 -0.03" $k [expr {-0.1 + $rise}]]
        } else {
            puts $file [format "%d -0.1 %.9f -0.03" $k [expr {-0.1 + $rise}]]
        }
    }
    puts $file "44 -0.1 -0.1 -0.03"
    close $file
    return $path
}

set dir [makeDirectory dnl_cases]


test nominal_zero {matched dacs give zero} -body {
    expr {[dnl::major [dnl::read_weights [write_weights $dir/nominal.txt {}]]] < 1e-4}
} -result 1

test one_unit {one p segment a unit large gives one lsb at its boundary} -body {
    set value [dnl::major [dnl::read_weights [write_weights $dir/one.txt {0 1}]]]
    expr {abs($value - 1.0) < 0.01}
} -result 1

test level_sign {a large n segment raises the top code level} -body {
    set weights [dnl::read_weights [write_weights $dir/level.txt {36 1}]]
    expr {abs([dnl::level $weights 15 {}] - 481.0 * 960 / 961) < 0.01}
} -result 1

test worst_first {the larger of two errors wins, larger first} -body {
    set value [dnl::major [dnl::read_weights [write_weights $dir/a.txt {14 2 0 1}]]]
    expr {abs($value - 2.0) < 0.02}
} -result 1

test worst_second {the larger of two errors wins, larger second} -body {
    set value [dnl::major [dnl::read_weights [write_weights $dir/b.txt {14 1 0 2}]]]
    expr {abs($value - 2.0) < 0.02}
} -result 1

test fine_carry {a large 32r capacitor shows at its carry} -body {
    set value [dnl::major [dnl::read_weights [write_weights $dir/carry.txt {15 1.5}]]]
    expr {$value > 1.0}
} -result 1

test missing_file {a missing bench output fails} -body {
    dnl::read_weights $dir/absent.txt
} -returnCodes error -match glob -result {*}

test garbled_file {a garbled bench output fails} -body {
    dnl::read_weights [file join [file dirname [info script]] .. cases dac_weights_garbled.txt]
} -returnCodes error -match glob -result {garbled*}

test short_file {a bench output with a row missing fails} -body {
    set path [write_weights $dir/short.txt {}]
    set file [open $path]; set rows [lrange [split [string trim [read $file]] \n] 0 end-1]; close $file
    set file [open $path w]; puts $file [join $rows \n]; close $file
    dnl::read_weights $path
} -returnCodes error -match glob -result {row 44 missing*}

# synthetic side bench output: unit weight 1/571 of a 0.9 V vres
proc write_side {path changes} {
    set unit [expr {1.0 / 571}]
    set units [concat [lrepeat 15 32] {32 16 8 4 4 2 1}]
    foreach {group delta} $changes { lset units $group [expr {[lindex $units $group] + $delta}] }
    set file [open $path w]
    puts $file "-1 0.6 0.9"
    for {set k 0} {$k < 22} {incr k} {
        puts $file [format "%d %.9f 0.9" $k [expr {0.6 + 0.0001 * ($k + 1) + [lindex $units $k] * $unit * 0.9}]]
    }
    puts $file "22 0.6023 0.9"
    close $file
    return $path
}

test side_zero {a nominal side with a drifting baseline gives zero} -body {
    expr {[dnl::major_side [dnl::read_side_weights [write_side $dir/side.txt {}]]] < 1e-4}
} -result 1

test side_both {a large first and last segment add at the first boundary on both sides} -body {
    set value [dnl::major_side [dnl::read_side_weights [write_side $dir/side2.txt {0 1 14 1}]]]
    expr {abs($value - 2.0) < 0.02}
} -result 1

test side_small {a small segment counts like a large one} -body {
    set value [dnl::major_side [dnl::read_side_weights [write_side $dir/side3.txt {5 -1}]]]
    expr {abs($value - 1.0) < 0.02}
} -result 1

test side_missing {a missing side output fails} -body {
    dnl::read_side_weights $dir/absent_side.txt
} -returnCodes error -match glob -result {*}

test side_garbled {a side output in the two-side format fails} -body {
    dnl::read_side_weights [file join [file dirname [info script]] .. cases dac_weights_garbled.txt]
} -returnCodes error -match glob -result {garbled*}

test side_short {a side output with its last baseline missing fails} -body {
    set path [write_side $dir/side_short.txt {}]
    set file [open $path]; set rows [lrange [split [string trim [read $file]] \n] 0 end-1]; close $file
    set file [open $path w]; puts $file [join $rows \n]; close $file
    dnl::read_side_weights $path
} -returnCodes error -match glob -result {row 22 missing*}

test side_nan {a side value that is not a number fails} -body {
    set path [write_side $dir/side_nan.txt {}]
    set file [open $path a]; puts $file "23 nan 0.9"; close $file
    dnl::read_side_weights $path
} -returnCodes error -match glob -result {garbled*}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
