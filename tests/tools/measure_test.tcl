package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. .. tools measure.tcl]

set levels {-0.8 -0.4 0.0 0.4 0.8}
# 560 codes a volt about 511.5, with the middle code 1.5 above the line
set codes {63.5 287.5 513.0 735.5 959.5}
# sixteen levels 60 codes apart
set ramp {}
set line {}
for {set k 0} {$k < 16} {incr k} { lappend ramp [expr {($k - 7.5) / 10.0}]; lappend line [expr {511.5 + 60 * ($k - 7.5)}] }

test fit {a known line is found} -body {
    lassign [measure::fit_line $levels {63.5 287.5 511.5 735.5 959.5}] offset gain
    list [format %.3f $offset] [format %.3f $gain]
} -result {511.500 560.000}

test code_error {one code off the line sets the error} -body {
    format %.3f [measure::code_error $levels $codes]
} -result 1.200

test code_error_sign {a code below the line counts the same} -body {
    format %.3f [measure::code_error $levels {63.5 287.5 510.0 735.5 959.5}]
} -result 1.200

test converted_all {all five within 4 lsb and in order} -body {
    measure::levels_converted $levels $codes
} -result 5

test converted_ramp {sixteen levels on a line all count} -body {
    measure::levels_converted $ramp $line
} -result 16

test converted_order {a level that falls below the one before does not count} -body {
    measure::levels_converted {0 1 2 3 4} {500 501 503 502 504}
} -result 4

test converted_shuffled {levels converted in another order count by their inputs, and a swapped pair loses one either way round} -body {
    list [measure::levels_converted {0.4 -0.8 0.8 0.0 -0.4} {735.5 63.5 959.5 513.0 287.5}] \
        [measure::levels_converted {0.4 -0.8 0.8 0.0 0.001} {735.5 63.5 959.5 513.0 511.0}] \
        [measure::levels_converted {0.4 -0.8 0.8 0.001 0.0} {735.5 63.5 959.5 511.0 513.0}]
} -result {5 4 4}

test flips_all {each code's top bit against the lowest bit of the one before: 7, 0, 8, 9, 1 turn over four times} -body {
    measure::coarse_flips {7 0 8 9 1} 1
} -result 4

test flips_held {a first decision that kept the held output does not count, in either direction} -body {
    list [measure::coarse_flips {7 0 6 9 1} 1] [measure::coarse_flips {7 0 8 11 9} 1] [measure::coarse_flips {7 7 0 8} 2]
} -result {3 3 2}

test flips_garbled {a code outside 0 to 15 or no code fails} -body {
    list [catch {measure::coarse_flips {7 0 16} 1}] [catch {measure::coarse_flips {7 x 8} 1}] [catch {measure::coarse_flips {7} 1}]
} -result {1 1 1}

test converted_far {a level 60 lsb off does not count} -body {
    lset line 9 [expr {[lindex $line 9] + 30}]
    measure::levels_converted $ramp $line
} -result 15

test spread_order {the spread does not depend on order} -body {
    list [format %.6f [measure::spread {0.871 0.8712 0.8705}]] [format %.6f [measure::spread {0.8705 0.8712 0.871}]]
} -result {0.000700 0.000700}

test span {560 codes a volt is a span of 1.829 v} -body {
    format %.4f [measure::span $levels {63.5 287.5 511.5 735.5 959.5}]
} -result 1.8286

test span_falling {codes that fall with the input fail} -body {
    measure::span $levels {959.5 735.5 511.5 287.5 63.5}
} -returnCodes error -match glob -result {codes fall*}

test fractional {code 8 with 32r on n and the rest on p, residue 0.25} -body {
    measure::fractional_code 8 {1 0 0 0 0 0 0} 0.25 0
} -result 540.75

test fractional_gain {a gain entry of 8 scales the fine part by 1/32} -body {
    measure::fractional_code 15 {1 1 1 1 1 1 1} 1.0 8
} -result [expr {960 - 480 + 511.5 + 68 * 1.03125}]

test fit_short {one pair cannot be fitted} -body {
    measure::fit_line {0.1} {500}
} -returnCodes error -match glob -result {fit needs*}

test largest_magnitude_order {the largest magnitude is found whichever sign and place it has} -body {
    list [format %.2f [measure::largest_magnitude {0.5 -1.75 1.25}]] [format %.2f [measure::largest_magnitude {1.25 0.5 -1.75}]] \
        [format %.2f [measure::largest_magnitude {-0.25 2.5 1.0}]]
} -result {1.75 1.75 2.50}

test largest_magnitude_empty {no values fail} -body {
    measure::largest_magnitude {}
} -returnCodes error -match glob -result {no values*}

test worst_difference_order {the worst pair is found in either order and either sign} -body {
    list [format %.3f [measure::worst_difference {1.0 2.0 3.0} {1.1 2.0 2.5}]] [format %.3f [measure::worst_difference {1.1 2.0 2.5} {1.0 2.0 3.0}]]
} -result {0.500 0.500}

test worst_difference_lengths {lists of unequal length fail} -body {
    measure::worst_difference {1.0 2.0} {1.0}
} -returnCodes error -match glob -result {differences need*}

test model_rms {an exact model against one code 1.5 off gives 0.6, whatever the model's own gain} -body {
    format %.3f [measure::model_rms $levels $codes {100.0 400.0 700.0 1000.0 1300.0}]
} -result 0.600

test model_rms_sign {a model with the same error agrees, one with the opposite error is 1.2 away} -body {
    list [format %.3f [measure::model_rms $levels $codes {63.5 287.5 513.0 735.5 959.5}]] \
        [format %.3f [measure::model_rms $levels $codes {63.5 287.5 510.0 735.5 959.5}]]
} -result {0.000 1.200}

test model_rms_missing {a model code missing fails} -body {
    measure::model_rms $levels $codes {63.5 287.5 513.0 735.5}
} -returnCodes error -match glob -result {model gave 4 codes*}

test model_rms_garbled {a code that is no number fails} -body {
    measure::model_rms $levels $codes {63.5 287.5 x 735.5 959.5}
} -returnCodes error -match glob -result {*}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
