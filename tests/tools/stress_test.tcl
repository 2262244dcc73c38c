package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. .. tools stress.tcl]

set cell {
.subckt pair in ctl out vdda vss
XM1 out ctl mid vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 mid ctl in well sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XC1 well in cap_cmim w=5u l=5u m=1
XC2 out vss cparasitic C=5f
.ends
}
set deck "title\nxdut a b c vdda 0 pair\n.end\n"

# ascii raw file with one column per vector, rows in time order
proc write_raw {path names rows} {
    set file [open $path w]
    puts $file "Title: test\nPlotname: Transient Analysis\nFlags: real"
    puts $file "No. Variables: [llength $names]\nNo. Points: [llength $rows]\nVariables:"
    set k 0
    foreach name $names { puts $file "\t$k\t$name\tvoltage"; incr k }
    puts $file "Values:"
    set p 0
    foreach row $rows {
        puts $file " $p\t[lindex $row 0]"
        foreach value [lrange $row 1 end] { puts $file "\t$value" }
        incr p
    }
    close $file
    return $path
}

set names {time v(a) v(b) v(c) v(xdut.mid) v(xdut.well)}
set dir [makeDirectory stress_cases]

proc worst_of {rows} {
    global names dir cell deck
    set columns [stress::read_raw [write_raw $dir/case.raw $names $rows]]
    return [stress::worst $columns $cell $deck pair vss]
}

test known_answer {gate-source of the nmos is the largest pair} -body {
    set worst [worst_of {{0 0.2 1.25 0.1 0.0 1.1} {1e-9 0.2 0.3 0.2 0.2 1.1}}]
    lassign [dict get $worst judged] volts instance device pair
    list [format %.3f $volts] $instance $device $pair
} -result {1.250 xdut XM1 gate-source}

test sign {a negative excursion counts by its size} -body {
    set worst [worst_of {{0 0.2 -0.9 0.3 0.3 0.2} {1e-9 0.2 0.3 0.2 0.2 0.2}}]
    lassign [dict get $worst judged] volts device
    format %.3f $volts
} -result 1.200

test larger_first {the larger pair wins when it comes first} -body {
    set worst [worst_of {{0 0.0 1.3 0.0 0.0 0.4} {1e-9 0.0 0.0 0.0 0.0 1.1}}]
    lassign [dict get $worst judged] volts instance device pair time
    list [format %.3f $volts] $device $pair $time
} -result {1.300 XM1 gate-source 0}

test larger_second {the larger pair wins when it comes second} -body {
    set worst [worst_of {{0 0.0 1.1 0.0 0.0 0.4} {1e-9 0.0 0.0 0.0 0.0 1.3}}]
    lassign [dict get $worst judged] volts instance device pair time
    list [format %.3f $volts] $device $pair $time
} -result {1.300 XM2 bulk-source 1e-9}

test well_bulk {the bulk pairs of a device in a well are judged} -body {
    set worst [worst_of {{0 0.0 0.0 0.0 0.0 1.4} {1e-9 0.0 0.0 0.0 0.0 1.4}}]
    lassign [dict get $worst judged] volts instance device pair
    list [format %.3f $volts] $device $pair
} -result {1.400 XM2 bulk-source}

test substrate_bulk {the bulk pairs of a device in the substrate are kept apart} -body {
    set worst [worst_of {{0 2.0 2.0 2.0 2.0 2.0} {1e-9 2.0 2.0 2.0 2.0 2.0}}]
    set judged [lindex [dict get $worst judged] 0]
    lassign [dict get $worst substrate] volts instance device pair
    list [format %.3f $judged] [format %.3f $volts] $device
} -result {0.000 2.000 XM1}

# 1 ns at 10 ps a point: 0.5 V with a 30 ps spike to 1.25 V and a 200 ps plateau at 1.1 V
proc spike_and_plateau {spike plateau} {
    set time {}
    set values {}
    for {set k 0} {$k <= 100} {incr k} {
        set ps [expr {$k * 10}]
        lappend time [expr {$ps * 1e-12}]
        lappend values [expr {$ps >= $spike && $ps < $spike + 30 ? 1.25 : ($ps >= $plateau && $ps < $plateau + 200 ? 1.1 : 0.5)}]
    }
    lassign [stress::held $time $values] level start
    list [format %.3f $level] [format %.0f [expr {$start * 1e12}]]
}

test held_spike {a 30 ps spike is left out of the held level, a 200 ps plateau is not} -body {
    spike_and_plateau 200 600
} -result {1.100 600}

test held_order {the held level is found with the plateau before the spike too} -body {
    spike_and_plateau 700 100
} -result {1.100 100}

test held_worst {the held level of a case goes to its own group, below its peak} -body {
    set worst [worst_of {{0 0.2 1.25 0.1 0.0 1.1} {0.05e-9 0.2 0.3 0.2 0.2 1.1} {1e-9 0.2 0.3 0.2 0.2 1.1}}]
    lassign [dict get $worst held] volts instance device pair
    list [format %.3f [lindex [dict get $worst judged] 0]] [expr {$volts < 1.0}]
} -result {1.250 1}

test held_short {a waveform shorter than the hold time fails} -body {
    stress::held {0 50e-12} {1.0 1.0}
} -returnCodes error -match glob -result {*shorter than the hold time*}

test missing_file {a missing raw file fails} -body {
    stress::read_raw $dir/absent.raw
} -returnCodes error -match glob -result {*}

test garbled_value {a garbled value fails} -body {
    stress::read_raw [write_raw $dir/garbled.raw $names {{0 0.1 0.2 x 0.4 0.5}}]
} -returnCodes error -match glob -result {garbled value*}

test short_file {a raw file with values missing fails} -body {
    set path [write_raw $dir/short.raw $names {{0 0.1 0.2 0.3 0.4 0.5}}]
    set file [open $path]; set text [string trimright [read $file]]; close $file
    set file [open $path w]; puts $file [join [lrange [split $text \n] 0 end-1] \n]; close $file
    stress::read_raw $path
} -returnCodes error -match glob -result {*values for 1 points}

test missing_node {a device whose terminal has no waveform fails} -body {
    set columns [stress::read_raw [write_raw $dir/node.raw {time v(a) v(b) v(c) v(xdut.mid)} {{0 0 0 0 0} {1e-9 0 0 0 0}}]]
    stress::worst $columns $cell $deck pair vss
} -returnCodes error -result {no waveform of xdut.well}

test unknown_device {a device with no stress rule fails} -body {
    set columns [stress::read_raw [write_raw $dir/rule.raw $names {{0 0 0 0 0 0}}]]
    stress::worst $columns [string map {cparasitic rppd} $cell] $deck pair vss
} -returnCodes error -result {device XC2 (rppd) of pair has no stress rule}

test no_instance {a deck without the cell fails} -body {
    set columns [stress::read_raw [write_raw $dir/none.raw $names {{0 0 0 0 0 0}}]]
    stress::worst $columns $cell "title\n.end\n" pair vss
} -returnCodes error -result {no instance of pair in the deck}

test no_subckt {a netlist without the cell fails} -body {
    set columns [stress::read_raw [write_raw $dir/cell.raw $names {{0 0 0 0 0 0}}]]
    stress::worst $columns $cell $deck other vss
} -returnCodes error -result {no subcircuit other}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
