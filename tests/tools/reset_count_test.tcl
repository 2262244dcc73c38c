package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. logic reset.tcl]


test none {a clean log counts zero} -body {
    reset::unknowns "output_bits = 73\nreset_checks = 100\n"
} -result 0

test distinct_bits {each bit counts once however often it is seen} -body {
    reset::unknowns [join {
        "unknown dout[0] at 1000 ps"
        "unknown dout[1] at 1000 ps"
        "unknown dout[0] at 3500 ps"
        "unknown aux[6] at 3500 ps"
        "unknown dout[1] at 6000 ps"
        "output_bits = 73"
        "reset_checks = 100"
    } \n]
} -result 3

test unfinished {a log without its check count fails} -body {
    reset::unknowns "unknown dout\[0\] at 1000 ps\n"
} -returnCodes error -match glob -result {*did not finish*}

test no_checks {a log with no checks run fails} -body {
    reset::unknowns "reset_checks = 0\n"
} -returnCodes error -match glob -result {*did not finish*}

test garbled {a garbled unknown line fails} -body {
    reset::unknowns "unknown dout\[0\]\nreset_checks = 100\n"
} -returnCodes error -match glob -result {garbled*}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
