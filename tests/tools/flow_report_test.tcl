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

set edges {{clk ^} 0.0 {clk v} 2.5 {cclk ^} 2.5 {cclk v} 5.0}

proc rounded {delays} { lmap value $delays { format %.3f $value } }

test arrival_first_worst {the later of two launching edges wins, the first here, each less its edge time} -body {
    rounded [flow::arrival_delays "(clk ^) r 1.2000:1.5000 f 1.1000:1.3000\n(clk v) r 3.7000:3.9000 f 3.6000:3.7000\n" $edges]
} -result {1.500 1.300}

test arrival_second_worst {the later of two launching edges wins, the second here} -body {
    rounded [flow::arrival_delays "(clk ^) r 1.2000:1.3000 f 1.1000:1.3000\n(clk v) r 3.7000:3.9000 f 3.6000:3.9000\n" $edges]
} -result {1.400 1.400}

test arrival_generated_clock {a strobe's rise counts from its clock's rise at 2.5 ns, its fall from 5 ns} -body {
    rounded [flow::arrival_delays "(cclk ^) r 3.0500:3.0700 f ---:---\n(cclk v) r ---:--- f 5.6000:5.6400\n" $edges]
} -result {0.570 0.640}

test arrival_garbled {an unread line fails} -body {
    flow::arrival_delays "(clk ^) r 1.2:1.5 f 1.1\n" $edges
} -returnCodes error -match glob -result {unread arrival line*}

test arrival_unknown_clock {an edge without a time fails} -body {
    flow::arrival_delays "(clk_cmp ^) r 1.2:1.5 f 1.1:1.3\n" $edges
} -returnCodes error -match glob -result {no edge time*}

test arrival_no_fall {a port that never falls fails} -body {
    flow::arrival_delays "(cclk ^) r 3.0:3.1 f ---:---\n" $edges
} -returnCodes error -match glob -result {no rising or no falling*}

test arrival_not_number {an arrival that is no number fails} -body {
    flow::arrival_delays "(clk ^) r 1.2:nan f 1.1:1.3\n" $edges
} -returnCodes error -match glob -result {*not a number*}

proc delay_table {} {
    set table {}
    set k 0
    foreach corner {typ slow fast} {
        foreach group {seg fine aux csw track rechg range_hiz clk_cmp cclk} {
            dict set table $corner $group [list [expr {0.5 + 0.01 * $k}] [expr {0.6 + 0.01 * $k}]]
            incr k
        }
        dict set table $corner cmp [list [expr {0.2 + 0.01 * $k}] [expr {0.1 + 0.01 * $k}]]
        dict set table $corner ccmp [list [expr {0.3 + 0.01 * $k}] [expr {-0.1 + 0.01 * $k}]]
    }
    return $table
}

test delays_round_trip {a written table reads back, slow seg in its columns} -body {
    flow::write_port_delays $dir/delays.txt [delay_table] "make port-delays"
    set table [flow::read_port_delays $dir/delays.txt]
    list [dict get $table slow seg] [dict get $table fast cclk] [dict get $table typ track]
} -result {{0.590 0.690} {0.760 0.860} {0.540 0.640}}

test delays_header {the first line names the command that wrote the table} -body {
    set file [open $dir/delays.txt]
    set first [gets $file]
    close $file
    string match "# generated by make port-delays*" $first
} -result 1

test delays_garbled {a row with a missing column fails} -body {
    write_log $dir/short.txt "group typ_rise typ_fall slow_rise slow_fall fast_rise fast_fall\nseg 0.5 0.6 0.7 0.8 0.9\n"
    flow::read_port_delays $dir/short.txt
} -returnCodes error -match glob -result {garbled row*}

test delays_missing_group {a table without a group fails} -body {
    write_log $dir/nogroup.txt "group typ_rise typ_fall slow_rise slow_fall fast_rise fast_fall\nseg 0.5 0.6 0.7 0.8 0.9 1.0\n"
    flow::read_port_delays $dir/nogroup.txt
} -returnCodes error -match glob -result {no fine delays*}

test delays_columns {a table with its corners in another order fails} -body {
    write_log $dir/order.txt "group slow_rise slow_fall typ_rise typ_fall fast_rise fast_fall\n"
    flow::read_port_delays $dir/order.txt
} -returnCodes error -match glob -result {unexpected columns*}

test delays_negative {a negative delay fails} -body {
    set text [string map {"seg 0.500" "seg -0.500"} [exec cat $dir/delays.txt]]
    flow::read_port_delays [write_log $dir/negative.txt $text]
} -returnCodes error -match glob -result {*no time*}

test delays_capture {the comparator inputs read back from their own rows, a negative capture delay too} -body {
    set table [flow::read_port_delays $dir/delays.txt]
    list [dict get $table slow ccmp] [dict get $table typ ccmp] [dict get $table fast cmp]
} -result {{0.480 0.080} {0.390 -0.010} {0.470 0.370}}

test delays_no_capture {a table without the comparator inputs fails} -body {
    set text [join [lsearch -all -inline -not -glob [split [exec cat $dir/delays.txt] \n] {ccmp *}] \n]
    flow::read_port_delays [write_log $dir/nocapture.txt $text]
} -returnCodes error -match glob -result {no ccmp delays*}

test delays_absent {a missing table fails} -body {
    flow::read_port_delays $dir/absent.txt
} -returnCodes error -match glob -result {*}

test changes_rise {a rise 11 ps off is a change, 5 ps is not} -body {
    set new [delay_table]
    dict set new slow seg {0.601 0.690}
    dict set new fast aux {0.705 0.800}
    flow::port_delay_changes [delay_table] $new 0.010
} -result {{slow seg}}

test changes_fall {a fall 11 ps lower is a change} -body {
    set new [delay_table]
    dict set new typ cclk {0.58 0.669}
    flow::port_delay_changes [delay_table] $new 0.010
} -result {{typ cclk}}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
