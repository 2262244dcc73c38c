package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. .. model model.tcl]

# the verilated model reads the parameter file itself; these runs convert one level
set dir [makeDirectory model_reader_test]
set binary [model::build [file join $dir obj]]
set good [file join $model::root tests cases model_params_estimate.txt]

proc run_model {params} {
    model::convert $::binary $::dir reader $params {0.1} [lrepeat 16 0] [lrepeat 16 0] 0.6 +noise_off
}

proc edited {name pattern replacement} {
    set file [open $::good]
    set text [read $file]
    close $file
    set path [file join $::dir $name]
    set file [open $path w]
    puts -nonewline $file [regsub -line $pattern $text $replacement]
    close $file
    return $path
}

test good {the estimate converts 0.1 V to a code near 565} -body {
    lassign [lindex [run_model $good] 0] code coarse
    list [expr {abs($code - 565) <= 4}] $coarse
} -result {1 8}

test missing {a missing key stops the model} -body {
    run_model [edited missing.txt {^reservoir_f = .*$} ""]
} -returnCodes error -match glob -result {*lacks reservoir_f*}

test garbled {a value that is not a number stops the model} -body {
    run_model [edited garbled.txt {^unit_f = .*$} "unit_f = 2.186f"]
} -returnCodes error -match glob -result {*has no number*}

test no_equals {a line without a value stops the model} -body {
    run_model [edited no_equals.txt {^vdd = .*$} "vdd"]
} -returnCodes error -match glob -result {*is not name = value*}

test missing_driver {a missing driver charge stops the model} -body {
    run_model [edited missing_driver.txt {^driver_q_3 = .*$} ""]
} -returnCodes error -match glob -result {*lacks driver_q_3*}

test missing_range {a missing range capacitance stops the model} -body {
    run_model [edited missing_range.txt {^range_f = .*$} ""]
} -returnCodes error -match glob -result {*lacks range_f*}

# at coarse code 0 the p side's segments sit on vres, so a deeper vres lowers the code, and
# code 15 mirrors it
proc driver_codes {charge} {
    set file [open $::good]
    set text [read $file]
    close $file
    set path [file join $::dir driver_$charge.txt]
    set file [open $path w]
    puts -nonewline $file [regsub -all -line {^driver_q_(raised_)?(\d) = .*$} $text "driver_q_\\1\\2 = $charge"]
    close $file
    set records [model::convert $::binary $::dir driver $path {-0.8 0.8} [lrepeat 16 0] [lrepeat 16 0] 0.6 +noise_off]
    return [lmap r $records { lindex $r 0 }]
}

test driver_sign {the drivers' charge pulls the codes of both outer coarse codes outwards} -body {
    lassign [driver_codes 0] low high
    lassign [driver_codes 30e-15] low_driven high_driven
    list [expr {$low - $low_driven >= 2}] [expr {$high_driven - $high >= 2}]
} -result {1 1}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
