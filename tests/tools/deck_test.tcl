package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. .. tools converter_deck.tcl]

proc pwl_times {line} {
    regexp {pwl\((.*)\)} $line -> points
    set times {}
    foreach {time value} $points { lappend times $time }
    return $times
}

test outer_levels {the outer levels lie 2 lsb of full scale beyond 0.9 V, one each side} -body {
    set volts [lsort -real [lmap x [lrange [deck::levels] $deck::warmup end] { expr {$x * $deck::lsb} }]]
    list [format %.5f [lindex $volts 0]] [format %.5f [lindex $volts end]] [llength $volts]
} -result {-0.90352 0.90352 16}

test levels_turn_over {every level's sign goes against the lowest bit of the coarse code before it, warm-up included} -body {
    set misses 0
    foreach part {0 1} {
        set before ""
        foreach c [deck::level_codes $part] x [deck::levels $part] {
            if {$before ne "" && ($x > 0) == ($before & 1)} { incr misses }
            set before $c
        }
    }
    set misses
} -result 0

test levels_every_code {the 16 levels take each coarse code once} -body {
    lsort -integer [lrange [deck::level_codes] $deck::warmup end]
} -result {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

test levels_in_their_bins {each inner level lies inside its own coarse bin and off the integer grid} -body {
    set misses 0
    foreach c [deck::level_codes] x [deck::levels] {
        if {$c > 0 && $c < 15} {
            if {floor(($x + 512) / 64.0) != $c || abs($x - round($x)) < 0.1} { incr misses }
        }
    }
    set misses
} -result 0

test pwl_increasing {the level sources' time points rise strictly, past 1 us too} -body {
    set falls 0
    foreach part {0 1} {
        foreach line [split [deck::level_sources $part] \n] {
            set previous -1.0
            foreach time [pwl_times $line] {
                if {$time <= $previous} { incr falls }
                set previous $time
            }
        }
    }
    set falls
} -result 0

test pwl_edge {the input edge of the last conversion is 100 ps long} -body {
    set times [pwl_times [lindex [split [deck::level_sources 1] \n] 0]]
    format %.1f [expr {([lindex $times end] - [lindex $times end-1]) * 1e12}]
} -result 100.0

test parts_cover_levels {the parts take the 16 levels once each, in order, after their warm-up} -body {
    set measured {}
    foreach part {0 1} {
        set part_levels [deck::levels $part]
        lappend measured {*}[lrange $part_levels $deck::warmup end]
        lappend warm [lrange $part_levels 0 [expr {$deck::warmup - 1}]]
    }
    list [expr {$measured eq [lrange [deck::levels] $deck::warmup end]}] [expr {[lindex $warm 0] eq [lindex $warm 1]}] \
        [llength [lindex $warm 0]] [catch {deck::levels 2}] [catch {deck::levels x}]
} -result {1 1 2 1 1}

# two parts' records of 10 conversions, numbered from 0, and their supplies
proc fake_pass {dir {short_part ""}} {
    file delete -force $dir
    foreach part {0 1} {
        file mkdir $dir/part_$part
        set file [open $dir/part_$part/conversions.txt w]
        set count [expr {$part eq $short_part ? 9 : 10}]
        for {set k 0} {$k < $count} {incr k} { puts $file "$k [expr {100 * $part + $k}] 0 0 0 0 0 0 0 0 0" }
        close $file
        set file [open $dir/part_$part/supply.txt w]
        puts $file [expr {$part == 0 ? "20.0 8.0" : "24.0 6.0"}]
        close $file
        close [open $dir/part_$part/ngspice.log w]
    }
}

test merged_pass {the first warm-up, then every part's levels renumbered, and the mean supply} -body {
    set dir [file join [tcltest::temporaryDirectory] deck_test_pass]
    fake_pass $dir
    deck::checked $dir
    set file [open $dir/conversions.txt]
    set rows [split [string trim [read $file]] \n]
    close $file
    set file [open $dir/supply.txt]
    set supply [string trim [read $file]]
    close $file
    file delete -force $dir
    list [llength $rows] [lrange [lindex $rows 0] 0 1] [lrange [lindex $rows 10] 0 1] [lrange [lindex $rows end] 0 1] $supply
} -result {18 {0 0} {10 102} {17 109} {22.0 7.0}}

test short_part {a part with a conversion missing fails} -body {
    set dir [file join [tcltest::temporaryDirectory] deck_test_pass]
    fake_pass $dir 1
    set code [catch {deck::checked $dir} message]
    file delete -force $dir
    list $code [string match "*9 conversions*" $message]
} -result {1 1}

test garbled_supply {a supply row with a word or a missing column fails} -body {
    list [catch {deck::average_columns {{1.0 2.0} {1.0 x}}}] [catch {deck::average_columns {{1.0 2.0} {1.0}}}] \
        [catch {deck::average_columns {}}] [deck::average_columns {{1.0 4.0} {3.0 2.0}}]
} -result {1 1 1 {2.0 3.0}}

# a side with three units on one net, two on another and a reservoir capacitor of another size
proc fake_cells {path} {
    set file [open $path w]
    puts $file {.subckt side top bs0 bs1 vres vss
XCa[0] top bs0 cap_cmim w=1.155e-6 l=1.155e-6 m=1
XCb[0] top bs1 cap_cmim w=1.155e-6 l=1.155e-6 m=1
XCa[1] top bs0 cap_cmim w=1.155e-6 l=1.155e-6 m=1
XCa[2] top bs0 cap_cmim w=1.155e-6 l=1.155e-6 m=1
XCb[1] top bs1 cap_cmim w=1.155e-6 l=1.155e-6 m=1
XCr vres vss cap_cmim w=51.6u l=51.6u m=1
XM1 bs0 g vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends side
.subckt other a b
XC1 a b cap_cmim w=1.155e-6 l=1.155e-6 m=1
.ends other
.subckt drawn top bs0 bs1
X4 top bs0 cap_cmim l=1.155u w=1.155u
X5 top bs1 cap_cmim l=1.155u w=1.155u
X6 top bs0 cap_cmim l=1.155u w=1.155u
X7 top bs0 cap_cmim w=2.31u l=1.155u m=2
.ends drawn}
    close $file
}

proc write_header {path corner} {
    set file [open $path w]
    puts $file ".lib /kit/models/cornerCAP.lib $corner"
    close $file
}

test merged_units {parallel units become one instance of their count, per subcircuit} -body {
    set dir [file join [tcltest::temporaryDirectory] deck_test_merge]
    file mkdir $dir
    fake_cells $dir/cells.spice
    write_header $dir/header.spice cap_typ
    set path [deck::merged_netlist $dir/cells.spice $dir/header.spice $dir/merged.spice]
    set file [open $path]
    set lines [lsearch -all -inline [split [read $file] \n] X*]
    close $file
    file delete -force $dir
    lsort $lines
} -result {{X4 top bs0 cap_cmim w=1.155u l=1.155u m=2} {X5 top bs1 cap_cmim w=1.155u l=1.155u m=1} {X7 top bs0 cap_cmim w=2.31u l=1.155u m=2} {XC1 a b cap_cmim w=1.155e-6 l=1.155e-6 m=1} {XCa[0] top bs0 cap_cmim w=1.155e-6 l=1.155e-6 m=3} {XCb[0] top bs1 cap_cmim w=1.155e-6 l=1.155e-6 m=2} {XCr vres vss cap_cmim w=51.6u l=51.6u m=1} {XM1 bs0 g vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1}}

test mismatch_kept {with the capacitors' mismatch every unit stays} -body {
    set dir [file join [tcltest::temporaryDirectory] deck_test_merge]
    file mkdir $dir
    fake_cells $dir/cells.spice
    write_header $dir/header.spice cap_typ_mismatch
    set path [deck::merged_netlist $dir/cells.spice $dir/header.spice $dir/merged.spice]
    set kept [expr {$path eq "$dir/cells.spice" && ![file exists $dir/merged.spice]}]
    file delete -force $dir
    set kept
} -result 1

test merge_missing_input {a missing netlist or header fails} -body {
    set dir [file join [tcltest::temporaryDirectory] deck_test_merge]
    file mkdir $dir
    fake_cells $dir/cells.spice
    set codes [list [catch {deck::merged_netlist $dir/cells.spice $dir/none.spice $dir/merged.spice}]]
    write_header $dir/header.spice cap_typ
    lappend codes [catch {deck::merged_netlist $dir/none.spice $dir/header.spice $dir/merged.spice}]
    file delete -force $dir
    set codes
} -result {1 1}
set dir [makeDirectory deck_cases]
proc write_table {path} {
    set table {}
    set k 0
    foreach corner {typ slow fast} {
        foreach group {seg fine aux csw track rechg range_hiz clk_cmp cclk} {
            dict set table $corner $group [list [expr {0.5 + 0.01 * $k}] [expr {0.7 + 0.01 * $k}]]
            incr k
        }
        set j [lsearch {typ slow fast} $corner]
        dict set table $corner cmp [list [expr {0.3 + 0.1 * $j}] [expr {0.25 + 0.1 * $j}]]
        dict set table $corner ccmp [list [expr {0.45 + 0.1 * $j}] [expr {0.4 + 0.1 * $j}]]
    }
    flow::write_port_delays $path $table "make port-delays"
    return $path
}
set table [write_table $dir/delays.txt]
set file [open [file join $deck::root benches converter.sp]]
set bench [read $file]
close $file

test routed_models {the slow corner's seg delays less the co-simulation's 10 ps, as d_buffer delays} -body {
    set deck [deck::routed_outputs $bench $table slow]
    regexp -inline -line {^\.model routed_seg .*$} $deck
} -result {{.model routed_seg d_buffer(rise_delay=5.8000e-10 fall_delay=7.8000e-10)}}

test routed_corner {the fast corner's strobe delays come from its own columns} -body {
    set deck [deck::routed_outputs $bench $table fast]
    regexp -inline -line {^\.model routed_cclk .*$} $deck
} -result {{.model routed_cclk d_buffer(rise_delay=7.5000e-10 fall_delay=9.5000e-10)}}

test routed_every_output {every one of the 62 outputs into the blocks passes a buffer, and a_out takes the delayed nodes} -body {
    set deck [deck::routed_outputs $bench $table typ]
    regexp {\na_out \[([^\]]*)\]} $deck -> inputs
    list [llength [regexp -all -inline -line {^a_routed_\S+ (\S+) \1_routed routed_\S+$} $deck]] \
        [llength [lsearch -all -inline -not -glob [lsearch -all -inline -not -exact $inputs +] *_routed]]
} -result {124 0}

test routed_unknown_output {an output of the bench outside the groups fails} -body {
    deck::routed_outputs [string map {"a_out \[track_d " "a_out \[track_d extra_d "} $bench] $table typ
} -returnCodes error -match glob -result {*belongs to no routed group*}

test routed_missing_output {an output of a group that the bench leaves out fails} -body {
    deck::routed_outputs [string map {"a_out \[track_d " "a_out \["} $bench] $table typ
} -returnCodes error -match glob -result {*every routed output exactly once*}

test routed_no_corner {a corner the table lacks fails} -body {
    deck::routed_outputs $bench $table nominal
} -returnCodes error -match glob -result {no routed port delays*}

test routed_too_short {a delay below the co-simulation's own fails} -body {
    set text [string map {"seg 0.500" "seg 0.005"} [exec cat $table]]
    set file [open $dir/short.txt w]
    puts $file $text
    close $file
    deck::routed_outputs $bench $dir/short.txt typ
} -returnCodes error -match glob -result {*shorter than the co-simulation's own*}

test captured_models {the slow corner's coarse capture delays less the bridge's 10 ps, as d_buffer delays} -body {
    set deck [deck::routed_inputs $bench $table slow]
    regexp -inline -line {^\.model captured_ccmp .*$} $deck
} -result {{.model captured_ccmp d_buffer(rise_delay=5.4000e-10 fall_delay=4.9000e-10)}}

test captured_corner {the fast corner's main capture delays come from its own columns} -body {
    set deck [deck::routed_inputs $bench $table fast]
    regexp -inline -line {^\.model captured_cmp .*$} $deck
} -result {{.model captured_cmp d_buffer(rise_delay=4.9000e-10 fall_delay=4.4000e-10)}}

test captured_every_decision {the logic takes each of the four decisions through its buffer, and no bare one} -body {
    set deck [deck::routed_inputs $bench $table typ]
    regexp {\na_sar \[([^\]]*)\]} $deck -> inputs
    list [regexp -all -line {^a_captured_(c?cmp_[pn]d) \1 \1_routed captured_c?cmp$} $deck] \
        [regexp -all {\mc?cmp_[pn]d\M} $inputs] [regexp -all {\mc?cmp_[pn]d_routed\M} $inputs]
} -result {4 0 4}

test captured_missing_decision {a decision that the logic does not take fails} -body {
    deck::routed_inputs [string map {"ccmp_nd cfg_we" "cfg_we"} $bench] $table typ
} -returnCodes error -match glob -result {*not taken exactly once*}

test captured_too_short {a capture delay below the bridge's own, or a negative one, leaves the shortest buffer delay} -body {
    set models {}
    foreach value {0.005 -0.100} {
        set text [string map [list "ccmp 0.450" "ccmp $value"] [exec cat $table]]
        set file [open $dir/short_capture.txt w]
        puts $file $text
        close $file
        lappend models [regexp -inline -line {^\.model captured_ccmp .*$} [deck::routed_inputs $bench $dir/short_capture.txt typ]]
    }
    set models
} -result {{{.model captured_ccmp d_buffer(rise_delay=1.0000e-12 fall_delay=3.9000e-10)}} {{.model captured_ccmp d_buffer(rise_delay=1.0000e-12 fall_delay=3.9000e-10)}}}

test captured_garbled {a capture delay that is no number fails} -body {
    set text [string map [list "ccmp 0.450" "ccmp fast"] [exec cat $table]]
    set file [open $dir/garbled_capture.txt w]
    puts $file $text
    close $file
    deck::routed_inputs $bench $dir/garbled_capture.txt typ
} -returnCodes error -match glob -result {*no time*}

test readings_before_step_and_strobe {the top plates are read 0.1 ns ahead of the last raise after 61 ns and of the strobe after 66 ns} -body {
    set text [deck::measurements]
    list [regexp -all {meas tran strobe[45] when v\(clk_cmp\)=0.6 rise=1 td=} $text] \
        [regexp {meas tran raise4 when v\(fine_last\)=0.5 rise=1 td=\$&from4} $text] \
        [regexp {let t4 = raise4 - 0.1n} $text] [regexp {let t5 = strobe5 - 0.1n} $text] \
        [regexp {let from4 = ts \+ 61n} $text] [regexp {let from5 = ts \+ 66n} $text] \
        [regexp {save [^\n]*v\(fine_last\)} $text]
} -result {1 1 1 1 1 1 1}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
