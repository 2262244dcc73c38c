# strobe gates and their port buffers sized up by hand, because timing repair leaves clock nets alone
proc driver_of {net} {
    foreach iterm [$net getITerms] {
        if {[$iterm isOutputSignal]} { return [$iterm getInst] }
    }
    error "no driver on [$net getName]"
}

set block [ord::get_db_block]
foreach port {cclk clk_cmp} {
    set buffer [driver_of [[$block findBTerm $port] getNet]]
    set gate [driver_of [[$buffer findITerm A] getNet]]
    replace_cell [$buffer getName] sg13g2_buf_8
    replace_cell [$gate getName] [regsub {_[0-9]+$} [[$gate getMaster] getName] _2]
}
detailed_placement
