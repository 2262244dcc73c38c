# block decks of the characterisation
namespace eval blocks {
    # design lsb at the input, 1.951 vpp over 1024 codes
    variable lsb [expr {1.951 / 1024}]
    variable edge 100e-12
    variable frame 65e-9
    variable track 30e-9
}

# converter frame timing after the sample edge, as sar_ctrl drives it
namespace eval blocks::timing {
    variable range_release 2.5e-9
    variable coarse {5e-9 10e-9 15e-9}
    variable apply 20e-9
    variable read_start 4.5e-9
    variable read_apply 29.8e-9
    variable fine_raise 30e-9
    variable read_fine 34.8e-9
}

# a pwl source from a list of times and levels, each level held until the next change
proc blocks::pwl {name node changes} {
    variable edge
    set points [list 0 [lindex $changes 1]]
    set level [lindex $changes 1]
    foreach {time value} [lrange $changes 2 end] {
        if {$value eq $level} continue
        lappend points [format %.5e $time] $level [format %.5e [expr {$time + $edge}]] $value
        set level $value
    }
    return "$name $node 0 pwl([join $points])"
}

# bits of the coarse quantizer's switches after k of its three switching decisions:
# decision j of code c raises csw[6-j] when the code's bit 4-j is set and csw[3-j] otherwise
proc blocks::coarse_switches {code k} {
    set raised {}
    for {set j 1} {$j <= $k} {incr j} {
        if {($code >> (4 - $j)) & 1} { lappend raised [expr {6 - $j}] } else { lappend raised [expr {3 - $j}] }
    }
    return $raised
}

# segment states of coarse code c: seg_n[i] for i < c and seg_p[i] for i + c < 15
proc blocks::segments {code side} {
    set bits {}
    for {set i 0} {$i < 15} {incr i} {
        lappend bits [expr {$side eq "p" ? ($i + $code < 15) : ($i < $code)}]
    }
    return $bits
}

# input level of a coarse code: the centre of its bin, in volts
proc blocks::bin_centre {code} {
    variable lsb
    return [expr {($code - 7.5) * 64 * $lsb}]
}

# the converter's analog blocks driven without the logic: each frame tracks its code's bin
# centre for 30 ns, samples, runs the coarse quantizer's switches down the code's path and
# applies the code with an aux entry. The reservoir is read 9.8 ns after apply. A frame that
# names a fine bit then raises that bit on both sides, and the reservoir is read again 4.8 ns
# later, where the next frame's track begins. frames is a list of code, aux entry and optional
# fine bit, the first of them a warm-up frame.
proc blocks::drops_deck {header netlist root frames} {
    variable frame
    variable track
    set lines [list "drops: reservoir after apply per coarse code and aux entry, converter without the logic"]
    lappend lines ".include $header" ".include $netlist" ".include $root/spice/adc_top.spice"
    lappend lines "* the converter bench's tolerance; reltol=1e-4 moved the drops of three test frames by 13 to 63 uV" ".options method=gear reltol=1e-3" ""
    lappend lines "vdd_src vdda 0 {vdd}" "vref_src vref_pin 0 {vref}" "rref vref_pin vref 100" "vlo lo 0 0"

    # per-frame levels of every control and of the input
    set names {track rechg range_hiz csw[5] csw[4] csw[3] csw[2] csw[1] csw[0]}
    for {set i 14} {$i >= 0} {incr i -1} { lappend names "seg_p\[$i\]" }
    for {set i 14} {$i >= 0} {incr i -1} { lappend names "seg_n\[$i\]" }
    foreach side {p n} {
        for {set b 6} {$b >= 0} {incr b -1} { lappend names "fine_${side}\[$b\]" }
    }
    for {set b 6} {$b >= 0} {incr b -1} { lappend names "aux\[$b\]" }
    foreach name $names { set changes($name) {} }
    set input_p {}
    set input_n {}
    set k 0
    foreach frame_spec $frames {
        lassign $frame_spec code entry fine
        set start [expr {$k * $frame}]
        set sample [expr {$start + $track}]
        foreach name $names { lappend changes($name) $start 0 }
        foreach name {track rechg range_hiz} { lappend changes($name) $start 1 }
        lappend changes(track) $sample 0
        lappend changes(rechg) $sample 0
        lappend changes(range_hiz) [expr {$sample + $timing::range_release}] 0
        set j 1
        foreach delay $timing::coarse {
            set bit [lindex [coarse_switches $code $j] end]
            lappend changes(csw\[$bit\]) [expr {$sample + $delay}] 1
            incr j
        }
        set apply [expr {$sample + $timing::apply}]
        foreach side {p n} {
            set bits [segments $code $side]
            for {set i 0} {$i < 15} {incr i} {
                if {[lindex $bits $i]} { lappend changes(seg_${side}\[$i\]) $apply 1 }
            }
        }
        for {set b 0} {$b < 7} {incr b} {
            if {($entry >> $b) & 1} { lappend changes(aux\[$b\]) $apply 1 }
        }
        if {$fine ne ""} {
            foreach side {p n} { lappend changes(fine_${side}\[$fine\]) [expr {$sample + $timing::fine_raise}] 1 }
        }
        set half [expr {[bin_centre $code] / 2}]
        lappend input_p [expr {$start + 1e-9}] "\{vcm+$half\}"
        lappend input_n [expr {$start + 1e-9}] "\{vcm-$half\}"
        incr k
    }
    set count $k

    # sources: the controls switch between 0 and vdd with 100 ps edges
    set n 0
    foreach name $names {
        set levels {}
        foreach {time value} $changes($name) { lappend levels $time [expr {$value ? "{vdd}" : 0}] }
        lappend lines [pwl vc$n $name [levels_in_order $levels]]
        incr n
    }
    lappend lines [pwl vinp_src inp_src [linsert $input_p 0 0 [lindex $input_p 1]]] "rinp inp_src vinp 50"
    lappend lines [pwl vinn_src inn_src [linsert $input_n 0 0 [lindex $input_n 1]]] "rinn inn_src vinn 50"

    set ports {vinp vinn vref vdda 0 track rechg range_hiz lo csw[5] csw[4] csw[3] csw[2] csw[1] csw[0] lo}
    for {set i 14} {$i >= 0} {incr i -1} { lappend ports "seg_p\[$i\]" }
    for {set i 14} {$i >= 0} {incr i -1} { lappend ports "seg_n\[$i\]" }
    foreach side {p n} {
        for {set b 6} {$b >= 0} {incr b -1} { lappend ports "fine_${side}\[$b\]" }
    }
    for {set b 6} {$b >= 0} {incr b -1} { lappend ports "aux\[$b\]" }
    lappend ports cmp_p cmp_n ccmp_p ccmp_n
    lappend lines "xadc [join $ports] adc_top"
    foreach node {cmp_p cmp_n ccmp_p ccmp_n} { lappend lines "xload_$node $node 0 cparasitic C=2f" }

    set stop [expr {$count * $frame}]
    lappend lines "" ".control" "save v(xadc.vres)" "tran 0.1n [format %.5e $stop] 0 1n" "let k = 1" "while k lt $count"
    lappend lines "  let t1 = k * [format %.5e $frame] + [format %.5e [expr {$track + $timing::read_start}]]"
    lappend lines "  let t2 = k * [format %.5e $frame] + [format %.5e [expr {$track + $timing::read_apply}]]"
    lappend lines "  let t3 = k * [format %.5e $frame] + [format %.5e [expr {$track + $timing::read_fine}]]"
    lappend lines "  meas tran vs find v(xadc.vres) at=\$&t1" "  meas tran va find v(xadc.vres) at=\$&t2" "  meas tran vf find v(xadc.vres) at=\$&t3"
    lappend lines "  let drop = vs - va" "  let fine = va - vf" "  echo \"frame \$&k \$&vs \$&drop \$&fine\"" "  let k = k + 1" "end" ".endc" ".end"
    return [join $lines \n]
}

# one side with its top plate and vres on ideal sources, so that all the charge a raise takes
# from vres beyond C_b v(vres) is the driver's: gate coupling and channel of the output stage,
# junctions and wire load of the bottom plate, and any shoot-through. Fine bits 0 to 6 rise in
# turn, one fine cycle apart, with the segments low and again with them on vres, because a drawn
# fine plate's coupling to a raised segment plate returns its charge to vres. A window as long
# without a raise gives the leakage from vres, which reaches 54 aC in 2 ns at fast.
proc blocks::drivers_deck {header netlist vtop vres} {
    set cycle 5e-9
    set first 8e-9
    set second [expr {$first + 10 * $cycle}]
    set lines [list "drivers: charge of each fine bit's raise from vres, one side" ".include $header" ".include $netlist"]
    lappend lines ".options method=gear reltol=1e-4" ""
    lappend lines "vdda vdda 0 {vdd}" "vres_src vres 0 $vres" "vtop top 0 $vtop" "vlo lo 0 0"
    set fine {}
    set low [expr {$first + 7 * $cycle}]
    for {set b 6} {$b >= 0} {incr b -1} {
        lappend lines [pwl vfine$b "fine\[$b\]" [list 0 0 [expr {$first + $b * $cycle}] "{vdd}" $low 0 [expr {$second + $b * $cycle}] "{vdd}"]]
        lappend fine "fine\[$b\]"
    }
    lappend lines [pwl vseg seg [list 0 0 [expr {$low + $cycle}] "{vdd}"]]
    lappend lines "xdac top lo lo vres [join [lrepeat 15 seg]] [join $fine] [join [lrepeat 7 lo]] lo vdda 0 cdac_side"
    lappend lines "" ".control" "tran 10p [format %.5e [expr {$second + 7 * $cycle}]] 0 20p"

    # a window without a raise first, for the leakage, then one window a raise
    foreach {segments start} [list low $first raised $second] {
        set windows [list quiet [expr {$start - $cycle - 0.5e-9}] [expr {$start - 0.5e-9}]]
        for {set b 0} {$b < 7} {incr b} {
            set from [expr {$start + $b * $cycle - 0.5e-9}]
            lappend windows $b $from [expr {$from + $cycle}]
        }
        foreach {name from to} $windows {
            lappend lines "meas tran q integ i(vres_src) from=[format %.5e $from] to=[format %.5e $to]" \
                "meas tran v find v(vres) at=[format %.5e $to]" "let drawn = -q" "echo \"driver $segments $name \$&drawn \$&v\""
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# the switch deck with the held bottom plates of the range capacitors read beside the top plates
proc blocks::with_range_reads {text bottoms} {
    set saved {}
    set reads {}
    foreach bottom $bottoms {
        foreach side {p n} {
            lappend saved "v(xdac_$side.$bottom)"
            lappend reads "  meas tran held find v(xdac_$side.$bottom) at=\$&tread" "  echo \"range \$&k $side $bottom \$&held\""
        }
    }
    if {![regsub -line {^save v\(top_p\) v\(top_n\)$} $text "& [join $saved]" text]} { error "the switch deck saves no top plates" }
    if {![regsub -line {^  echo "sample .*$} $text "&\n[string map {& \\&} [join $reads \n]]" text]} { error "the switch deck echoes no samples" }
    return $text
}

# time and level pairs with equal times merged, the last level winning
proc blocks::levels_in_order {changes} {
    set merged [dict create]
    foreach {time value} $changes { dict set merged [format %.5e $time] $value }
    set result {}
    foreach time [lsort -real [dict keys $merged]] { lappend result $time [dict get $merged $time] }
    return $result
}

proc blocks::read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# a project deck with its includes pointed at the corner's header and the cells
proc blocks::with_includes {text header netlist} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+\S*(header\.spice|@HEADER@)\s*$} $line]} {
            lappend lines ".include $header"
        } elseif {[regexp {^\.include\s+\S*(build/xschem/|@NETLIST@)} $line]} {
            if {".include $netlist" ni $lines} { lappend lines ".include $netlist" }
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# the comparator deck and the loaded case it sources: the converter's top plates from the
# strongarm block bench, with the comparator alone on top-plate sized capacitors beside them.
# The block bench starts its reservoirs where the converter with cleared tables decides last;
# the trimmed converter's reservoir lies lower there, so they start at vres_last instead.
proc blocks::comparator_files {header netlist root dir vres_last} {
    set deck [with_includes [read_text [file join $root model decks comparator.sp]] $header $netlist]
    set loaded [with_includes [read_text [file join $root benches blocks strongarm_loaded.cir]] $header $netlist]
    if {![regsub -line {^\.param vres_last=\S+$} $loaded ".param vres_last=$vres_last" loaded]} {
        error "strongarm_loaded.cir sets no vres_last"
    }
    set alone {
        "* the comparator alone on top-plate sized capacitors, sources through 50 ohm"
        "vtpo tpo_src 0 0"
        "vtno tno_src 0 0"
        "rtpo tpo_src top_po 50"
        "rtno tno_src top_no 50"
        "ctpo top_po 0 1.25p"
        "ctno top_no 0 1.25p"
        "xcmpo top_po top_no clk outpo outno vdda 0 strongarm"
        "xloadpo outpo 0 cparasitic C=2f"
        "xloadno outno 0 cparasitic C=2f"
        ".options method=gear reltol=1e-4"
        ".end"
    }
    if {![regsub {\n\.end\s*$} $loaded "\n[join $alone \n]\n" loaded]} { error "strongarm_loaded.cir has no closing .end" }
    foreach {name text} [list run.sp $deck loaded.cir $loaded] {
        set file [open [file join $dir $name] w]
        puts $file $text
        close $file
    }
}

# ac deck: each cap_cmim geometry of the cells and a 1 fF wire load alone, then the
# top plate of one side in hold as the fine search sees it, with the bottom plates on
# ground and the comparator in reset; geometries is a list of w and l pairs in metres
proc blocks::capacitance_deck {header netlist root geometries vtop} {
    set lines [list "capacitance: the kit's capacitors at the corner and the top plate's load in hold"]
    lappend lines ".include $header" ".include $netlist" ".options method=gear reltol=1e-4" ""
    lappend lines "vdda vdda 0 {vdd}" "vres vres 0 {vref}" "vcm vcm 0 {vcm}" "vlo lo 0 0"
    set k 0
    foreach geometry $geometries {
        lassign $geometry w l
        lappend lines "vmim$k mim$k 0 dc 0 ac 1" "xmim$k mim$k 0 cap_cmim w=$w l=$l"
        incr k
    }
    lappend lines "vwire wire 0 dc 0 ac 1" "xwire wire 0 cparasitic C=1f"
    lappend lines "vtop_p top_p 0 dc $vtop ac 1" "vtop_n top_n 0 dc $vtop"
    set off [join [lrepeat 29 lo]]
    foreach side {p n} {
        lappend lines "xboot_$side vcm lo gate_$side top_$side vdda 0 bootstrap_switch"
        lappend lines "xdac_$side top_$side vcm gate_$side vres $off lo vdda 0 cdac_side"
    }
    lappend lines "xcmp top_p top_n lo cmp_p cmp_n vdda 0 strongarm"
    lappend lines "xloadp cmp_p 0 cparasitic C=2f" "xloadn cmp_n 0 cparasitic C=2f"
    lappend lines "" ".control" "ac lin 1 10meg 10meg"
    for {set i 0} {$i < $k} {incr i} {
        lappend lines "let c = abs(imag(i(vmim$i))) / (2 * pi * 10meg)" "echo \"capacitance mim$i \$&c\""
    }
    lappend lines "let c = abs(imag(i(vwire))) / (2 * pi * 10meg)" "echo \"capacitance wire \$&c\""
    lappend lines "let c = abs(imag(i(vtop_p))) / (2 * pi * 10meg)" "echo \"capacitance top \$&c\""
    lappend lines ".endc" ".end"
    return [join $lines \n]
}
