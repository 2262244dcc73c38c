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

# each strobe gate takes the clock from the pin ahead of the tree, so that the strobes leave
# before the registers' clock arrives and the comparators keep more of their half cycle.
foreach port {cclk clk_cmp} {
    set buffer [driver_of [[$block findBTerm $port] getNet]]
    set gate [driver_of [[$buffer findITerm A] getNet]]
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
