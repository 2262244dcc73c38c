# strobe gates and port buffers sized up by hand, because timing repair leaves clock nets alone
proc driver_of {net} {
    foreach iterm [$net getITerms] {
        if {[$iterm isOutputSignal]} { return [$iterm getInst] }
    }
    error "no driver on [$net getName]"
}

proc loads_of {net} {
    set loads {}
    foreach iterm [$net getITerms] {
        if {[$iterm isInputSignal]} { lappend loads $iterm }
    }
    return $loads
}

# clock buffers left without a load after the strobe gates moved, back towards the pin
proc prune_unloaded {net} {
    while {[llength [loads_of $net]] == 0 && [llength [$net getBTerms]] == 0} {
        set buffer [driver_of $net]
        set upstream [[$buffer findITerm A] getNet]
        odb::dbInst_destroy $buffer
        odb::dbNet_destroy $net
        set net $upstream
    }
}

set block [ord::get_db_block]
set clock_pin_net [[$block findBTerm clk] getNet]

# each strobe gate and the range release take the clock from the pin ahead of the tree, so that
# the strobes and the range step leave before the registers' clock arrives and the comparators
# keep more of their half cycle.
set strobe_gates {}
foreach port {cclk clk_cmp range_hiz} {
    set buffer [driver_of [[$block findBTerm $port] getNet]]
    set gate [driver_of [[$buffer findITerm A] getNet]]
    dict set strobe_gates $port $gate
    replace_cell [$buffer getName] sg13g2_buf_8
    replace_cell [$gate getName] [regsub {_[0-9]+$} [[$gate getMaster] getName] _2]
    set clock_inputs 0
    foreach iterm [$gate getITerms] {
        set net [$iterm getNet]
        if {![$iterm isInputSignal] || $net eq "NULL" || [$net getSigType] ne "CLOCK"} continue
        if {$net ne $clock_pin_net} {
            $iterm disconnect
            $iterm connect $clock_pin_net
            prune_unloaded $net
        }
        incr clock_inputs
    }
    if {$clock_inputs != 1} { error "the $port gate [$gate getName] has $clock_inputs clock inputs" }
}

# the cells from a port's driver back to the register behind it, through the buffers and
# inverters between them
proc chain_behind {net} {
    set cells {}
    while 1 {
        set cell [driver_of $net]
        lappend cells $cell
        if {[$cell findITerm CLK] ne "NULL"} { return $cells }
        set inputs [lmap iterm [$cell getITerms] { if {[$iterm isInputSignal]} { set iterm } else continue }]
        if {[llength $inputs] != 1} { error "[$cell getName] behind [$net getName] is neither a register nor a buffer" }
        set net [[lindex $inputs 0] getNet]
    }
}

# the sampling register takes the clock from the pin as well, because the sample edge has 1.5 ns
# from the clock pin to its ports and the tree alone takes 0.86 ns at the slow corner
foreach port {track rechg} {
    set clock_input [[lindex [chain_behind [[$block findBTerm $port] getNet]] end] findITerm CLK]
    set net [$clock_input getNet]
    if {$net ne $clock_pin_net} {
        $clock_input disconnect
        $clock_input connect $clock_pin_net
        prune_unloaded $net
    }
}

# the coarse strobe's gate, the range release, and the sampling register with its inverter and
# port buffers move beside the clock pin, because their wires set how early the first coarse
# strobe, the range step and the sample edge leave. The main strobe's gate stays where placement
# put it, which leaves the fine steps their settling time before that strobe.
set core [$block getCoreArea]
set pin_box [[lindex [[$block findBTerm clk] getBPins] 0] getBBox]
set pin_y [expr {([$pin_box yMin] + [$pin_box yMax]) / 2}]
set moved {}
foreach port {cclk range_hiz} { lappend moved [dict get $strobe_gates $port] }
foreach port {track rechg} {
    foreach cell [chain_behind [[$block findBTerm $port] getNet]] {
        if {$cell ni $moved} { lappend moved $cell }
    }
}
if {[llength $moved] < 5} { error "only [llength $moved] cells found behind the coarse strobe, the range release and the sampling ports" }
foreach cell $moved {
    $cell setLocation [$core xMin] $pin_y
    $cell setPlacementStatus PLACED
}

# x4 buffers on the dac and sampling controls and on the comparator inputs, because the
# controls have 1.5 ns from the clock pin and the decisions half a cycle
foreach bterm [$block getBTerms] {
    set name [$bterm getName]
    if {![regexp {^(seg_p|seg_n|fine_p|fine_n|aux|csw)\[|^(track|rechg|range_hiz|cmp_p|cmp_n|ccmp_p|ccmp_n)$} $name]} continue
    set net [$bterm getNet]
    if {[$bterm getIoType] eq "OUTPUT"} {
        set buffer [driver_of $net]
    } else {
        set buffer [[lindex [loads_of $net] 0] getInst]
    }
    if {[regexp {^sg13g2_buf_[12]$} [[$buffer getMaster] getName]]} {
        replace_cell [$buffer getName] sg13g2_buf_4
    }
}
detailed_placement
