package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. .. tools linearity.tcl]

# 100 hits in every inner code, 2000 in each end code, then the changes as code and hits
proc counts {changes} {
    set counts [concat 2000 [lrepeat 1022 100] 2000]
    foreach {code hits} $changes { lset counts $code $hits }
    return $counts
}

proc rounded {result} {
    dict map {name value} [linearity::figures $result] { format %.3f $value }
}

set dir [makeDirectory linearity_cases]
proc text_file {name text} {
    global dir
    set path [file join $dir $name]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

test histogram {codes are counted in their bins} -body {
    lrange [linearity::histogram {0 0 3 1023 3 3} 1024] 0 4
} -result {2 0 0 3 0}

test ideal {equal inner codes give zero dnl and inl} -body {
    rounded [linearity::analyse [counts {}]]
} -result {dnl_max_lsb 0.000 dnl_min_lsb 0.000 inl_max_lsb 0.000 inl_min_lsb 0.000 missing_codes 0.000}

test wide_then_narrow {a code 1.5 lsb wide before one 0.5 lsb wide moves the transition between them up} -body {
    set result [linearity::analyse [counts {300 150 301 50}]]
    list [rounded $result] [format %.3f [lindex [dict get $result dnl] 299]] [format %.3f [lindex [dict get $result inl] 300]]
} -result {{dnl_max_lsb 0.500 dnl_min_lsb -0.500 inl_max_lsb 0.500 inl_min_lsb 0.000 missing_codes 0.000} 0.500 0.500}

test narrow_then_wide {the same two codes in the other order move it down} -body {
    rounded [linearity::analyse [counts {300 50 301 150}]]
} -result {dnl_max_lsb 0.500 dnl_min_lsb -0.500 inl_max_lsb 0.000 inl_min_lsb -0.500 missing_codes 0.000}

test bow {wide codes in the lower half and narrow ones above bow the inl to 51.1 lsb at the middle} -body {
    set changes {}
    for {set code 1} {$code <= 1022} {incr code} { lappend changes $code [expr {$code <= 511 ? 110 : 90}] }
    set result [linearity::analyse [counts $changes]]
    list [rounded $result] [format %.3f [lindex [dict get $result inl] 511]]
} -result {{dnl_max_lsb 0.100 dnl_min_lsb -0.100 inl_max_lsb 51.100 inl_min_lsb 0.000 missing_codes 0.000} 51.100}

test missing {an empty code counts as missing at -1 lsb} -body {
    rounded [linearity::analyse [counts {500 0 501 200}]]
} -result {dnl_max_lsb 1.000 dnl_min_lsb -1.000 inl_max_lsb 0.000 inl_min_lsb -1.000 missing_codes 1.000}

test round_trip {the written file reads back to the same figures} -body {
    set path [file join $dir written.txt]
    linearity::write_file $path [linearity::analyse [counts {300 150 301 50 500 0 501 200}]] {{ramp of a test}}
    rounded [linearity::read_file $path]
} -result {dnl_max_lsb 1.000 dnl_min_lsb -1.000 inl_max_lsb 0.500 inl_min_lsb -1.000 missing_codes 1.000}

test garbled_code {a code that is not an integer fails} -body {
    linearity::histogram {12 13 12x}
} -returnCodes error -match glob -result {code '12x' is not*}

test code_range {a code beyond 10 bits fails} -body {
    linearity::histogram {12 1024}
} -returnCodes error -match glob -result {code '1024' is not*}

test no_codes {no codes fail} -body {
    linearity::histogram {}
} -returnCodes error -match glob -result {no codes*}

test short_ramp {a ramp that stops short of the top code fails} -body {
    linearity::analyse [counts {1023 60}]
} -returnCodes error -match glob -result {code 1023 holds 60 hits*}

test short_start {a ramp that starts above the bottom code fails} -body {
    linearity::analyse [counts {0 0}]
} -returnCodes error -match glob -result {code 0 holds 0 hits*}

test missing_file {a missing file fails} -body {
    linearity::read_file [file join $dir none.txt]
} -returnCodes error -match glob -result {no linearity file*}

test garbled_line {a value that is not a number fails} -body {
    linearity::read_file [text_file garbled.txt "# code dnl_lsb inl_lsb\n1 0.01 0.0\n2 nan 0.01\n3 0.0 0.0\n"]
} -returnCodes error -match glob -result {garbled line*}

test gap {a code left out fails} -body {
    linearity::read_file [text_file gap.txt "1 0.01 0.0\n2 0.0 0.01\n4 0.0 0.01\n"]
} -returnCodes error -match glob -result {*gives code 4 where code 3 belongs}

test empty_file {a file of comments alone fails} -body {
    linearity::read_file [text_file empty.txt "# code dnl_lsb inl_lsb\n"]
} -returnCodes error -match glob -result {*holds 0 codes}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
