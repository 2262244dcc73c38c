package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. .. tools trim_table.tcl]

# reservoir of 16.7 pF at mid-scale, 2.6 % less at the end codes; each aux bit of both
# sides is 2^b times 4.4 fF plus its wiring, and its driver takes 1.6 steps more
set deck::vref 0.9
set v0 0.8998
set reservoir 16.7e-12
set kappa_true -0.026
set unit 4.4e-15
set wiring {1.2e-15 1.4e-15 1.8e-15 2.6e-15 4.2e-15 7.4e-15 13.8e-15}
set bit_caps {}
set bit_charges {}
for {set b 0} {$b < 7} {incr b} {
    lappend bit_caps [expr {(1 << $b) * $unit + [lindex $wiring $b]}]
    lappend bit_charges [expr {1.6 * $unit * $v0}]
}
set step [expr {$unit * $v0 / $reservoir}]

# drop with the table cleared: 0.600 pC at mid-scale, 24.7 mV less at the ends
proc base_drop {c} {
    expr {0.0375 - 0.0247 * ([trim::imbalance $c] / 480.0) ** 2}
}

# charge on the reservoir at the end of apply, solved for the drop
proc true_drop {c entry} {
    global v0 reservoir kappa_true bit_caps bit_charges
    set load [expr {$reservoir * (1 + $kappa_true * ([trim::imbalance $c] / 480.0) ** 2)}]
    set caps 0.0
    set charge 0.0
    for {set b 0} {$b < 7} {incr b} {
        if {($entry >> $b) & 1} {
            set caps [expr {$caps + [lindex $bit_caps $b]}]
            set charge [expr {$charge + [lindex $bit_caps $b] * $v0 + [lindex $bit_charges $b]}]
        }
    }
    expr {($load * [base_drop $c] + $charge) / ($load + $caps)}
}

# a pass file of 18 conversions, the first two in code 7
proc write_pass {path entries} {
    set file [open $path w]
    for {set k 0} {$k < 18} {incr k} {
        set c [expr {$k < 2 ? 7 : $k - 2}]
        set drop [true_drop $c [lindex $entries $c]]
        puts $file [format "%d %g %d 0 0 0 -0.0002 %.9f -0.036 0 0" $k [expr {1e-7 * $k}] $c [expr {-0.0002 - $drop}]]
    }
    close $file
    return $path
}

set dir [makeDirectory trim_cases]
set zeros [lrepeat 16 0]
set cleared_records [trim::read_pass [write_pass $dir/cleared.txt $zeros]]
set probe_records [trim::read_pass [write_pass $dir/probe.txt $trim::probe]]
set cleared [trim::drops $cleared_records]

proc fitted {entries} {
    global cleared dir
    set records [trim::read_pass [write_pass $dir/fit.txt $entries]]
    trim::fit_aux $cleared [trim::drops $records] [trim::sampled $records] $entries
}

test least_squares_line {an exact line is found with its slope sign} -body {
    lmap x [trim::least_squares {{1 0} {1 1} {1 2} {1 3}} {5 3 1 -1}] { format %.6f $x }
} -result {5.000000 -2.000000}

test fit_costs {bit costs within 0.15 step and the raised-segment load are found from the probe pass} -body {
    global bit_caps bit_charges reservoir v0 step
    lassign [fitted $trim::probe] costs kappa misfit
    set worst 0.0
    foreach cost $costs cap $bit_caps charge $bit_charges {
        set truth [expr {($cap * $v0 + $charge) / $reservoir}]
        set worst [expr {max($worst, abs($cost - $truth))}]
    }
    list [expr {$worst < 0.15 * $step}] [format %.3f $kappa] [expr {$misfit < 2e-6}]
} -result {1 -0.026 1}

test chosen_drops {the chosen entries equalise the true drops, as predicted} -body {
    global kappa_true step
    lassign [fitted $trim::probe] costs kappa
    lassign [trim::choose $cleared $kappa [trim::sampled $cleared_records] $costs] entries predicted spread
    set truths [lmap c {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} { true_drop $c [lindex $entries $c] }]
    set worst 0.0
    foreach p $predicted t $truths { set worst [expr {max($worst, abs($p - $t))}] }
    list [expr {$worst < 2e-5}] [expr {[measure::spread $truths] < $step}] [expr {[lindex $entries 0] > 90}] [expr {[lindex $entries 7] < 5}]
} -result {1 1 1 1}

test shallow_target {with costly small bits the shallowest level within the slack is taken, never a deeper one} -body {
    global cleared cleared_records step
    set costs [lmap b {0 1 2 3 4 5 6} { expr {(7 + (1 << $b)) * $step} }]
    set samples [trim::sampled $cleared_records]
    set saved $trim::spread_slack
    set trim::spread_slack 0.0
    lassign [trim::choose $cleared 0.0 $samples $costs] - deepest best
    set trim::spread_slack $saved
    lassign [trim::choose $cleared 0.0 $samples $costs] - chosen spread
    set level [tcl::mathfunc::max {*}$chosen]
    list [expr {$level < [tcl::mathfunc::max {*}$deepest]}] [expr {$spread <= $best + $saved + 1e-12}] [expr {$spread >= $best}]
} -result {1 1 1}

test without_load {the same entries chosen without the raised-segment load miss by more than two steps} -body {
    global step
    lassign [fitted $trim::probe] costs
    lassign [trim::choose $cleared 0.0 [trim::sampled $cleared_records] $costs] entries
    expr {[measure::spread [lmap c {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} { true_drop $c [lindex $entries $c] }]] > 2 * $step}
} -result 1

test flat_probe {a probe table in which no bit toggles cannot be fitted} -body {
    fitted [lrepeat 16 64]
} -returnCodes error -match glob -result {*singular*}

test few_codes {a probe pass with fewer than 12 codes fails} -body {
    set partial [dict create]
    foreach c {0 1 2 3 4 5 6 7 8 9 10} { dict set partial $c [dict get $cleared $c] }
    trim::fit_aux $cleared $partial [trim::sampled $cleared_records] $trim::probe
} -returnCodes error -match glob -result {*12 or more*}

test missing_code {a code that no level reached takes the fitted curve, within 0.05 mV} -body {
    set partial [dict remove $cleared 2]
    set starts [dict remove [trim::sampled $cleared_records] 2]
    lassign [trim::complete $partial $starts] bases samples
    list [dict size $bases] [expr {abs([dict get $bases 2] - [dict get $cleared 2]) < 5e-5}] [format %.4f [dict get $samples 2]]
} -result {16 1 0.8998}

test too_few_codes {a pass with fewer than 12 codes cannot be completed} -body {
    set partial [dict create]
    foreach c {0 1 2 3 4 5 6 7 8 9 10} { dict set partial $c [dict get $cleared $c] }
    trim::complete $partial $partial
} -returnCodes error -match glob -result {*12 or more*}

test known_gain {the end codes expand by 24.7 mV over 0.87 V, mid-scale not at all} -body {
    set gains [trim::gains $cleared 0.87]
    list [lindex $gains 0] [lindex $gains 15] [lindex $gains 8]
} -result {7 7 0}

test flipped_gain {a bump instead of a dip gives negative gains} -body {
    set bump [dict create]
    dict for {c drop} $cleared { dict set bump $c [expr {0.05 - $drop}] }
    lindex [trim::gains $bump 0.87] 0
} -result -7

test missing_file {a missing simulation output fails} -body {
    trim::read_pass $dir/absent.txt
} -returnCodes error -match glob -result {*}

test garbled_file {a garbled simulation output fails} -body {
    trim::read_pass [file join [file dirname [info script]] .. cases conversions_garbled.txt]
} -returnCodes error -match glob -result {garbled*}

test short_file {a simulation that stopped early fails} -body {
    set path [write_pass $dir/short.txt $zeros]
    set file [open $path]; set rows [lrange [split [string trim [read $file]] \n] 0 9]; close $file
    set file [open $path w]; puts $file [join $rows \n]; close $file
    trim::read_pass $path
} -returnCodes error -match glob -result {*10 conversions*}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
