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

test wire_loads {wire loads on a net sum in either position} -body {
    set path [write_netlist wires.spice [join {
        ".subckt side top vss"
        "XCw1 top vss cparasitic C=20f"
        "XCw2 vss top cparasitic C=2.5f"
        "XCw3 bs[0] vss cparasitic C=3.7f"
        ".ends"} \n]]
    format %.2f [expr {[netlist::parasitic_on [netlist::read $path] top] * 1e15}]
} -result 22.50

test garbled_load {a garbled wire load fails} -body {
    set path [write_netlist garbled.spice ".subckt side top vss\nXCw1 top vss cparasitic C=2.0x\n.ends"]
    netlist::parasitic_on [netlist::read $path] top
} -returnCodes error -match glob -result {unreadable value*}

test missing_netlist {a missing netlist fails} -body {
    netlist::read $dir/absent.spice
} -returnCodes error -match glob -result {*}

test read_cell {one subcircuit's elements with continuations joined} -body {
    set path [write_netlist cells.spice [join {
        ".subckt a top vss"
        "XC1 top vss cap_cmim w=1.155e-6"
        "+ l=1.155e-6 m=1"
        ".ends"
        ".subckt b top vss"
        "XC2 top vss cparasitic C=20f"
        "XC3 top vss cparasitic C=2f"
        ".ends"} \n]]
    list [netlist::read_cell $path a] [format %.1f [expr {1e15 * [netlist::parasitic_on [netlist::read_cell $path b] top]}]]
} -result {{{XC1 top vss cap_cmim w=1.155e-6  l=1.155e-6 m=1}} 22.0}

test read_cell_missing {a missing subcircuit fails} -body {
    netlist::read_cell [write_netlist one.spice ".subckt a x\nXC1 x 0 cparasitic C=1f\n.ends"] cdac_side
} -returnCodes error -match glob -result {no subcircuit cdac_side*}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
