package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. .. tools spectrum.tcl]

# tones of peak amplitude a at bin k of a 4096-point record, on an offset of 511.5
proc record {tones} {
    set samples {}
    for {set n 0} {$n < 4096} {incr n} {
        set x 511.5
        foreach {a k} $tones { set x [expr {$x + $a * sin(2 * acos(-1) * $k * $n / 4096 + 0.3 * $k)}] }
        lappend samples $x
    }
    return $samples
}

test amplitude {a pure tone of 450 codes at bin 2007} -body {
    format %.4f [spectrum::amplitude [spectrum::power [record {450 2007}]] 2007]
} -result 450.0000

test sfdr_harmonic {a spur 60 dB below the tone} -body {
    format %.3f [spectrum::sfdr_db [spectrum::power [record {450 2007 0.45 1925}]] 2007]
} -result 60.000

test sfdr_larger_first {the larger of two spurs sets the sfdr, larger at the lower bin} -body {
    format %.3f [spectrum::sfdr_db [spectrum::power [record {450 2007 0.9 1925 0.45 1000}]] 2007]
} -result 53.979

test sfdr_larger_last {the larger of two spurs sets the sfdr, larger at the higher bin} -body {
    format %.3f [spectrum::sfdr_db [spectrum::power [record {450 2007 0.45 1000 0.9 1925}]] 2007]
} -result 53.979

test sndr_two_spurs {sndr adds the power of every spur} -body {
    format %.3f [spectrum::sndr_db [spectrum::power [record {450 2007 0.9 1925 0.45 1000}]] 2007]
} -result 53.010

test sndr_sign {a tone below the spurs gives a negative sndr} -body {
    format %.3f [spectrum::sndr_db [spectrum::power [record {0.45 2007 450 1000}]] 2007]
} -result -60.000

test largest_spur {the bin of the larger spur} -body {
    spectrum::largest_spur [spectrum::power [record {450 2007 0.45 1000 0.9 1925}]] 2007
} -result 1925

test garbled {a sample that is not a number fails} -body {
    spectrum::power [lreplace [record {450 2007}] 17 17 0.3x]
} -returnCodes error -match glob -result {*not a number*}

test short {a record that is not a power of two fails} -body {
    spectrum::power [lrange [record {450 2007}] 0 4094]
} -returnCodes error -match glob -result {*not a power of two*}

test empty {an empty record fails} -body {
    spectrum::power {}
} -returnCodes error -match glob -result {*not a power of two*}

test signal_outside {a signal bin beyond the half rate fails} -body {
    spectrum::sfdr_db [spectrum::power [record {450 2007}]] 2049
} -returnCodes error -match glob -result {*outside*}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
