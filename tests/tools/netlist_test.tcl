package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. .. tools netlist.tcl]

set dir [makeDirectory netlist_cases]
proc write_netlist {name text} {
    global dir
    set file [open $dir/$name w]
    puts $file $text
    close $file
    return $dir/$name
}

test aux_either_plate {aux units count whichever plate is on vss, and main units do not} -body {
    set path [write_netlist side.spice [join {
        ".subckt side top vss"
        "XCa1 ba[0] vss cap_cmim w=1.155e-6 l=1.155e-6 m=1"
        "XCa2 vss ba[1] cap_cmim w=1.155e-6 l=1.155e-6 m=1"
        "XCa3 vss ba[1] cap_cmim w=1.155e-6 l=1.155e-6 m=1"
        "XCs1 top bs[0] cap_cmim w=1.155e-6 l=1.155e-6 m=1"
        ".ends"} \n]]
    netlist::aux_units [netlist::read $path]
} -result 3

test extracted_top {wiring on a net sums its capacitors in either position} -body {
    set path [write_netlist extracted.spice [join {
        ".subckt cdac_side top vss"
        "Cw1 top vss 2.0e-15"
        "Cw2 bs[0] top 0.5f"
        "Cw3 bs[0] vss 9e-15"
        ".ends"} \n]]
    format %.2f [expr {[netlist::extracted_wiring $path top] * 1e15}]
} -result 2.50

test extracted_missing {a missing netlist fails} -body {
    netlist::extracted_wiring $dir/absent.spice top
} -returnCodes error -match glob -result {*}

test extracted_garbled {a garbled value fails} -body {
    set path [write_netlist garbled.spice ".subckt cdac_side top vss\nCw1 top vss 2.0x\n.ends"]
    netlist::extracted_wiring $path top
} -returnCodes error -match glob -result {unreadable value*}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
