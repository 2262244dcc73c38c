# unit counts and capacitances read from the xschem cell netlists
namespace eval netlist {}

# element lines with continuations joined, inside the first subcircuit
proc netlist::read {path} {
    set file [open $path]
    set text [::read $file]
    close $file
    set lines {}
    foreach line [split $text \n] {
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {[string match {[xXcC]*} $line]} {
            lappend lines $line
        } elseif {[string match ".subckt*" $line]} {
            lappend lines $line
        }
    }
    set elements [lsearch -all -inline -not -glob $lines ".subckt*"]
    if {[llength $elements] == 0} { error "no elements in $path" }
    return $elements
}

# engineering value such as 1.155e-6, 20f or 0.5u
proc netlist::value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> number suffix]} {
        return [expr {$number * ($suffix eq "" ? 1 : [dict get $scale $suffix])}]
    }
    error "unreadable value '$text'"
}

proc netlist::parameter {element name} {
    foreach word $element {
        if {[regexp "(?i)^$name=(.+)$" $word -> text]} { return [value $text] }
    }
    error "no $name in '$element'"
}

# cap_cmim of w x l um: area capacitance plus the kit's 40 aF/um of edge
proc netlist::unit_cap {area_cap w l} {
    return [expr {$area_cap * $w * $l + 40e-18 * 2 * ($w + $l)}]
}

# capacitance of one cap_cmim element
proc netlist::element_cap {element area_cap} {
    return [unit_cap $area_cap [expr {[parameter $element w] * 1e6}] [expr {[parameter $element l] * 1e6}]]
}

proc netlist::mims {elements} {
    return [lsearch -all -inline -glob $elements "* cap_cmim *"]
}

# unit cap_cmim instances with their top plate on net
proc netlist::units_on {elements net} {
    set count 0
    foreach element [mims $elements] {
        if {[lindex $element 1] eq $net} { incr count }
    }
    return $count
}

# bottom plates with an input switch on the boosted gate, which sample the input
proc netlist::range_bottoms {elements} {
    set bottoms {}
    foreach element [lsearch -all -inline -glob $elements "* sg13_lv_nmos *"] {
        if {[lindex $element 2] eq "gate" && [lindex $element 1] ni $bottoms} { lappend bottoms [lindex $element 1] }
    }
    return $bottoms
}

# units whose bottom plate has an input switch on the boosted gate
proc netlist::range_units {elements} {
    set bottoms [range_bottoms $elements]
    set count 0
    foreach element [mims $elements] {
        if {[lindex $element 1] eq "top" && [lindex $element 2] in $bottoms} { incr count }
    }
    return $count
}

# aux units: switched nets ba[...] against vss, either plate on vss
proc netlist::aux_units {elements} {
    set count 0
    foreach element [mims $elements] {
        set plates [lrange $element 1 2]
        if {"vss" in $plates && [llength [lsearch -all -glob $plates {ba\[*}]] == 1} { incr count }
    }
    return $count
}

# sum of cparasitic wire loads on net
proc netlist::parasitic_on {elements net} {
    set sum 0.0
    foreach element [lsearch -all -inline -glob $elements "* cparasitic *"] {
        if {$net in [lrange $element 1 2]} { set sum [expr {$sum + [parameter $element c]}] }
    }
    return $sum
}

# mim capacitance on net at an area capacitance per um2
proc netlist::mim_capacitance {elements net area_cap} {
    set sum 0.0
    foreach element [mims $elements] {
        if {$net in [lrange $element 1 2]} { set sum [expr {$sum + [element_cap $element $area_cap]}] }
    }
    return $sum
}

# coarse quantizer, p side: the smallest switched weight and the capacitance that
# holds the input charge (top plate less its range capacitors), at a corner
proc netlist::coarse_side {elements area_cap para devices} {
    set range_bottoms {}
    foreach element [lsearch -all -inline -glob $elements "* sg13_lv_nmos *"] {
        if {[lindex $element 2] eq "gate_p" && [lindex $element 3] ne "top_p"} { lappend range_bottoms [lindex $element 3] }
    }
    set switched {}
    foreach element [lsearch -all -inline -glob $elements "* sg13_lv_pmos *"] {
        if {[lindex $element 3] eq "vres"} { lappend switched [lindex $element 1] }
    }
    set weights [dict create]
    set total 0.0
    set range 0.0

    # a weight may also sample by its bottom plate, and then counts in both
    foreach element [mims $elements] {
        if {[lindex $element 1] ne "top_p"} continue
        set bottom [lindex $element 2]
        set cap [element_cap $element $area_cap]
        set total [expr {$total + $cap}]
        if {$bottom in $range_bottoms} {
            set range [expr {$range + $cap}]
        }
        if {$bottom in $switched} {
            set sum [expr {[dict exists $weights $bottom] ? [dict get $weights $bottom] : 0.0}]
            dict set weights $bottom [expr {$sum + $cap}]
        }
    }
    if {[dict size $weights] != 3 || $range == 0} { error "coarse quantizer netlist has [dict size $weights] weights and range $range" }
    set smallest [tcl::mathfunc::min {*}[dict values $weights]]
    set sampled [expr {$total + $para * [parasitic_on $elements top_p] + $devices - $range}]
    return [list $smallest $sampled]
}

# element lines of one subcircuit of a file that holds several, continuations joined
proc netlist::read_cell {path cell} {
    set file [open $path]
    set text [::read $file]
    close $file
    set lines {}
    set inside 0
    set found 0
    set kept 0
    foreach line [split $text \n] {
        if {[string match "+*" $line]} {
            if {$kept} { lset lines end "[lindex $lines end] [string range $line 1 end]" }
            continue
        }
        set kept 0
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {$name eq $cell}]
            if {$inside} { set found 1 }
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [string match {[xXcC]*} $line]} {
            lappend lines $line
            set kept 1
        }
    }
    if {!$found} { error "no subcircuit $cell in $path" }
    if {[llength $lines] == 0} { error "no elements in $cell of $path" }
    return $lines
}
