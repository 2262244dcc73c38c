package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. .. tools mc_summary.tcl]

set dir [makeDirectory mc_cases]
proc write_log {sample text} {
    global dir
    file mkdir $dir/$sample
    set file [open $dir/$sample/run.log w]
    puts $file $text
    close $file
}

test summary_known {mean, sigma and the largest magnitude of three samples} -body {
    lassign [mc::summary [dict create a 1.0 b -3.0 c 2.0]] mean sigma sample worst
    list [format %.4f $mean] [format %.4f $sigma] $sample [format %.1f $worst]
} -result {0.0000 2.6458 b -3.0}

test summary_order {the largest magnitude is found whatever its place and sign} -body {
    lassign [mc::summary [dict create a -3.0 b 1.0 c 2.5]] mean sigma first
    lassign [mc::summary [dict create a 2.5 b 1.0 c 3.5]] mean sigma second
    list $first $second
} -result {a c}

test collect_logs {each sample's last printed value is read} -body {
    write_log typ_sample_1 "offset_mv = 0.5\nother = 3\noffset_mv = -1.25"
    write_log typ_sample_2 "offset_mv = 2.0"
    mc::collect $dir offset_mv
} -result {typ_sample_1 -1.25 typ_sample_2 2.0}

test collect_command {a command bench's log is read too} -body {
    set folder [makeDirectory mc_command]
    file mkdir $folder/typ_sample_1
    set file [open $folder/typ_sample_1/command.log w]
    puts $file "vres_spread_mv = 0.3125"
    close $file
    mc::collect $folder vres_spread_mv
} -result {typ_sample_1 0.3125}

test collect_missing {a sample that printed no value fails} -body {
    write_log typ_sample_3 "ngspice stopped"
    mc::collect $dir offset_mv
} -returnCodes error -match glob -result {no offset_mv in*}

test collect_garbled {a garbled value fails} -body {
    write_log typ_sample_3 "offset_mv = nan(ind)"
    mc::collect $dir offset_mv
} -returnCodes error -match glob -result {garbled offset_mv*}

test collect_empty {a folder with no sample logs fails} -body {
    mc::collect [makeDirectory mc_empty] offset_mv
} -returnCodes error -match glob -result {no sample logs*}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
