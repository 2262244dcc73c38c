namespace eval flow {}

# "name = number" lines of a tool log; each name must appear once
proc flow::read_figures {path names} {
    set file [open $path]
    set text [read $file]
    close $file
    set figures {}
    foreach name $names {
        set found [regexp -all -inline -line "^$name = (\\S+)\$" $text]
        if {[llength $found] != 2} { error "$name missing or repeated in $path" }
        set value [lindex $found 1]
        if {![regexp {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $value]} { error "$name is not a number in $path: '$value'" }
        dict set figures $name $value
    }
    return $figures
}

# the smallest figure over the corners' dictionaries
proc flow::worst {corners name} {
    set values [lmap figures $corners { dict get $figures $name }]
    return [tcl::mathfunc::min {*}$values]
}

# violations left by the last iteration of detailed routing
proc flow::route_violations {path} {
    set file [open $path]
    set text [read $file]
    close $file
    set counts [regexp -all -inline -line {Number of violations = (\d+)\.?$} $text]
    if {![regexp {Complete detail routing} $text] || [llength $counts] == 0} {
        error "no finished detailed routing in $path"
    }
    return [lindex $counts end]
}

# output codes that a simulation printed, in order
proc flow::codes {path} {
    set file [open $path]
    set codes [regexp -all -inline -line {^code (\d+)$} [read $file]]
    close $file
    if {[llength $codes] == 0} { error "no output codes in $path" }
    return [lmap {line code} $codes { set code }]
}

# output groups of the routed port delays and the ports of each
namespace eval flow {
    variable port_groups {
        seg {seg_p[*] seg_n[*]}
        fine {fine_p[*] fine_n[*]}
        aux {aux[*]}
        csw {csw[*]}
        track {track}
        rechg {rechg}
        range_hiz {range_hiz}
        clk_cmp {clk_cmp}
        cclk {cclk}
    }
    # the groups that are generated clocks on their ports
    variable strobe_groups {clk_cmp cclk}
    # comparator inputs, each taken by the registers that its decision selects
    variable capture_groups {
        cmp {cmp_p cmp_n}
        ccmp {ccmp_p ccmp_n}
    }
    variable port_corners {typ slow fast}
}

# the groups of the committed table: the outputs, then the comparator inputs
proc flow::table_groups {} {
    variable port_groups
    variable capture_groups
    return [list {*}[dict keys $port_groups] {*}[dict keys $capture_groups]]
}

# latest rise and fall at a port after the clock edge that launched it, from the text of OpenSTA's
# report_arrival; edges maps a clock's name and edge (^ or v) to the edge's time, all in ns
proc flow::arrival_delays {text edges} {
    set rise -Inf
    set fall -Inf
    set number {-?[0-9]*\.?[0-9]+}
    foreach line [split [string trim $text] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {![regexp {^\((\S+) ([\^v])\) r (\S+):(\S+) f (\S+):(\S+)$} $line -> clock edge - rise_max - fall_max]} {
            error "unread arrival line: '$line'"
        }
        if {![dict exists $edges "$clock $edge"]} { error "no edge time for clock $clock $edge" }
        set time [dict get $edges "$clock $edge"]
        foreach value [list $rise_max $fall_max] name {rise fall} {
            if {$value eq "---"} continue
            if {![regexp "^$number\$" $value]} { error "arrival '$value' is not a number: '$line'" }
            set $name [expr {max([set $name], $value - $time)}]
        }
    }
    if {$rise == -Inf || $fall == -Inf} { error "no rising or no falling arrival in '$text'" }
    return [list $rise $fall]
}

# the committed table: one row a group, rise and fall in ns at each corner. An output group's
# delay runs from the clock edge at clk that launched it to its port. A comparator input's runs
# from its port through its selection to the register's setup, less the latency of that register's
# clock, so it is the time after its clock edge by which the decision must reach the port.
proc flow::read_port_delays {path} {
    variable capture_groups
    variable port_corners
    set groups [table_groups]
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    set columns [list group {*}[concat {*}[lmap corner $port_corners { list ${corner}_rise ${corner}_fall }]]]
    set table {}
    set header 0
    foreach line $lines {
        if {[string match #* $line] || [string trim $line] eq ""} continue
        if {!$header} {
            if {$line ne [join $columns]} { error "unexpected columns in $path: '$line'" }
            set header 1
            continue
        }
        if {[llength $line] != [llength $columns] || [lindex $line 0] ni $groups} {
            error "garbled row in $path: '$line'"
        }
        foreach value [lrange $line 1 end] {
            if {![string is double -strict $value] || ($value < 0 && ![dict exists $capture_groups [lindex $line 0]])} {
                error "delay '$value' is no time in $path"
            }
        }
        set k 1
        foreach corner $port_corners {
            dict set table $corner [lindex $line 0] [lrange $line $k [expr {$k + 1}]]
            incr k 2
        }
    }
    foreach corner $port_corners {
        foreach group $groups {
            if {![dict exists $table $corner $group]} { error "no $group delays in $path" }
        }
    }
    return $table
}

proc flow::write_port_delays {path table command} {
    variable port_corners
    set file [open $path w]
    puts $file "# generated by $command: delays in ns at each port group, latest bit, routed and extracted, no derate"
    puts $file "# outputs from the clock edge at clk; comparator inputs from the port to the register's setup, less its clock latency"
    puts $file [join [list group {*}[concat {*}[lmap corner $port_corners { list ${corner}_rise ${corner}_fall }]]]]
    foreach group [table_groups] {
        set row [list $group]
        foreach corner $port_corners {
            foreach value [dict get $table $corner $group] { lappend row [format %.3f $value] }
        }
        puts $file [join $row]
    }
    close $file
}

# entries of two tables further apart than the tolerance, as "corner group" pairs
proc flow::port_delay_changes {old new tolerance} {
    set changes {}
    dict for {corner groups} $new {
        dict for {group delays} $groups {
            foreach a [dict get $old $corner $group] b $delays {
                if {abs($a - $b) > $tolerance} { lappend changes "$corner $group"; break }
            }
        }
    }
    return $changes
}
