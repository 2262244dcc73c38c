package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. .. flow report.tcl]

set dir [makeDirectory flow_cases]

proc write_log {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}


test figures_known {a figure is read with its sign} -body {
    set log [write_log $dir/slow.log "report\nsetup_slack_ns = -0.1250\nhold_slack_ns = 0.0420\n"]
    flow::read_figures $log {setup_slack_ns hold_slack_ns}
} -result {setup_slack_ns -0.1250 hold_slack_ns 0.0420}

test figures_missing {a missing figure fails} -body {
    flow::read_figures [write_log $dir/short.log "setup_slack_ns = 0.5\n"] {setup_slack_ns hold_slack_ns}
} -returnCodes error -match glob -result {hold_slack_ns missing*}

test figures_repeated {a figure printed twice fails} -body {
    flow::read_figures [write_log $dir/twice.log "hold_slack_ns = 0.5\nhold_slack_ns = 0.2\n"] {hold_slack_ns}
} -returnCodes error -match glob -result {*repeated*}

test figures_garbled {a figure that is no number fails} -body {
    flow::read_figures [write_log $dir/nan.log "hold_slack_ns = INF\n"] {hold_slack_ns}
} -returnCodes error -match glob -result {*not a number*}

test figures_absent_file {a missing log fails} -body {
    flow::read_figures $dir/absent.log {hold_slack_ns}
} -returnCodes error -match glob -result {*}

test worst_first {the smaller slack wins, slow corner worse} -body {
    flow::worst {{setup_slack_ns -0.3 hold_slack_ns 0.2} {setup_slack_ns 0.4 hold_slack_ns 0.1}} setup_slack_ns
} -result -0.3

test worst_second {the smaller slack wins, fast corner worse} -body {
    flow::worst {{setup_slack_ns -0.3 hold_slack_ns 0.2} {setup_slack_ns 0.4 hold_slack_ns 0.1}} hold_slack_ns
} -result 0.1

test violations_last {the last iteration's count is taken} -body {
    set log [write_log $dir/route.log [join {
        "Start detail routing."
        "[INFO DRT-0199]   Number of violations = 12."
        "[INFO DRT-0199]   Number of violations = 3."
        "[INFO DRT-0198] Complete detail routing."
        "Total wire length = 100 um."
    } \n]]
    flow::route_violations $log
} -result 3

test violations_unfinished {a route that never completed fails} -body {
    flow::route_violations [write_log $dir/stopped.log "\[INFO DRT-0199\]   Number of violations = 0.\n"]
} -returnCodes error -match glob -result {no finished detailed routing*}

test violations_no_count {a completed route without a count fails} -body {
    flow::route_violations [write_log $dir/nocount.log "\[INFO DRT-0198\] Complete detail routing.\n"]
} -returnCodes error -match glob -result {no finished detailed routing*}

test codes_in_order {output codes are read in order} -body {
    flow::codes [write_log $dir/codes.log "VCD info\ncode 512\ncode 3\ncode 1023\nactivity_cycles = 60\n"]
} -result {512 3 1023}

test codes_none {a simulation without codes fails} -body {
    flow::codes [write_log $dir/nocodes.log "activity_cycles = 60\n"]
} -returnCodes error -match glob -result {no output codes*}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
