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

test beyond_known {samples beyond the limit on either side, none at half or twice the distance} -body {
    mc::beyond [dict create a 31.9 b -32.5 c 16.5 d 33.0 e -31.0] 32
} -result {b d}

test beyond_order {the samples beyond come out in sample order whatever their sign} -body {
    list [mc::beyond [dict create a -40.0 b 2.0 c 35.0] 32] [mc::beyond [dict create a 35.0 b 2.0 c -40.0] 32]
} -result {{a c} {a c}}

test beyond_count {a count of failures is beyond a limit of zero} -body {
    mc::beyond [dict create sample_1 0 sample_2 2 sample_3 0] 0
} -result {sample_2}

test beyond_garbled {a garbled or negative limit fails} -body {
    list [catch {mc::beyond [dict create a 1.0] 32x} first] [catch {mc::beyond [dict create a 1.0] -1} second] $first
} -result {1 1 {limit must be a number of 0 or more, got '32x'}}

test beyond_failed_sample {a sample whose bench printed no worst value fails before the limit} -body {
    set folder [makeDirectory mc_coarse]
    foreach {sample text} {sample_1 "coarse_threshold_error_lsb_worst = -12.5\ncoarse_thresholds_failed = 0"
                           sample_2 "threshold k3 failed: no flip within 40 lsb\ncoarse_thresholds_failed = 1"} {
        file mkdir $folder/$sample
        set file [open $folder/$sample/run.log w]
        puts $file $text
        close $file
    }
    list [mc::beyond [mc::collect $folder coarse_thresholds_failed] 0] [catch {mc::collect $folder coarse_threshold_error_lsb_worst} message] $message
} -match glob -result {sample_2 1 {no coarse_threshold_error_lsb_worst in */sample_2/run.log}}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
