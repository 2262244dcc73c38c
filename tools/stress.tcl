# largest terminal-pair voltage of every device of one cell, from the ascii raw file of a deck
namespace eval stress {
    variable mos {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    variable capacitors {cap_cmim}
    variable wire_loads {cparasitic}
    # a pair counts as held above a level when it stays there this long
    variable hold 100e-12

    # terminal order d g s b of the kit's transistors
    variable mos_pairs {
        gate-source {1 2} gate-drain {1 0} drain-source {0 2}
        bulk-source {3 2} bulk-drain {3 0}
    }
}

# netlist lines with continuations joined and comments dropped
proc stress::lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# an element line split into name, nets and model; parameters are dropped
proc stress::element {line} {
    set words {}
    foreach word [split $line] {
        if {$word eq ""} continue
        if {[string first = $word] >= 0} break
        lappend words $word
    }
    if {[llength $words] < 3} { error "garbled element line '$line'" }
    return [list [lindex $words 0] [lrange $words 1 end-1] [lindex $words end]]
}

# ports and devices of a subcircuit, each device {name kind nets}
proc stress::subckt {text cell} {
    variable mos
    variable capacitors
    variable wire_loads
    set inside 0
    set found 0
    set devices {}
    foreach line [lines $text] {
        set words [split [regsub -all {\s+} $line " "]]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set found 1
            set ports [lrange $words 2 end]
            continue
        }
        if {!$inside} continue
        if {$keyword eq ".ends"} { set inside 0; continue }
        if {[string index $keyword 0] eq "."} continue
        lassign [element $line] name nets model
        if {$model in $wire_loads} continue
        if {$model in $mos && [llength $nets] == 4} {
            lappend devices [list $name mos $nets]
        } elseif {$model in $capacitors && [llength $nets] == 2} {
            lappend devices [list $name capacitor $nets]
        } else {
            error "device $name ($model) of $cell has no stress rule"
        }
    }
    if {!$found} { error "no subcircuit $cell" }
    if {$inside} { error "subcircuit $cell has no .ends" }
    if {[llength $devices] == 0} { error "subcircuit $cell has no devices" }
    return [list $ports $devices]
}

# instances of a cell in a deck, each {name nets}
proc stress::instances {text cell} {
    set found {}
    foreach line [lines $text] {
        if {[string tolower [string index $line 0]] ne "x"} continue
        lassign [element $line] name nets model
        if {$model eq $cell} { lappend found [list [string tolower $name] $nets] }
    }
    if {[llength $found] == 0} { error "no instance of $cell in the deck" }
    return $found
}

# ascii raw file as a dict of vector name to values
proc stress::read_raw {path} {
    set file [open $path]
    set text [read $file]
    close $file
    set start [string first "\nValues:\n" $text]
    if {$start < 0} { error "no values in $path" }
    set names {}
    set count -1
    set points -1
    set listing 0
    foreach line [split [string range $text 0 $start] \n] {
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} continue
        if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} continue
        if {[string match Variables:* $line]} { set listing 1; continue }
        if {$listing && [llength $line] == 3} { lappend names [string tolower [lindex $line 1]] }
    }
    if {$count < 1 || $points < 1 || [llength $names] != $count} { error "garbled header in $path" }
    set values [string range $text [expr {$start + 9}] end]
    if {[llength $values] != $points * ($count + 1)} { error "$path holds [llength $values] values for $points points" }
    set columns [dict create]
    for {set k 0} {$k < $count} {incr k} {
        set column {}
        set index [expr {$k + 1}]
        for {set p 0} {$p < $points} {incr p} {
            set value [lindex $values $index]
            if {![string is double -strict $value]} { error "garbled value '$value' in $path" }
            lappend column $value
            incr index [expr {$count + 1}]
        }
        dict set columns [lindex $names $k] $column
    }
    return $columns
}

# vector of a net seen from one instance: ports map to the deck's nets, ground is zero
proc stress::vector {columns instance ports nets net} {
    set index [lsearch -exact $ports $net]
    if {$index >= 0} {
        set name [string tolower [lindex $nets $index]]
    } else {
        set name [string tolower "[lindex $instance 0].$net"]
    }
    if {$name in {0 gnd}} { return zero }
    if {![dict exists $columns v($name)]} { error "no waveform of $name" }
    return v($name)
}

# worst pair of every device of every instance, as {volts instance device pair time}; the
# bulk pairs of a device in the substrate go to a list of their own, because its junctions
# and its gate over an inverted channel never see the oxide or punch-through stress of the rest
proc stress::worst {columns cell_text deck_text cell substrate} {
    variable mos_pairs
    lassign [subckt $cell_text $cell] ports devices
    if {$substrate ni $ports} { error "substrate $substrate is no port of $cell" }
    set time [dict get $columns time]
    dict set columns zero [lrepeat [llength $time] 0.0]
    set worst [dict create judged {-1.0 {} {} {} {}} substrate {-1.0 {} {} {} {}} held {-1.0 {} {} {} {}}]
    foreach instance [instances $deck_text $cell] {
        lassign $instance name nets
        if {[llength $nets] != [llength $ports]} { error "instance $name has [llength $nets] nets for [llength $ports] ports" }
        foreach device $devices {
            lassign $device device_name kind terminals
            set waves {}
            foreach terminal $terminals {
                lappend waves [dict get $columns [vector $columns $instance $ports $nets $terminal]]
            }
            set pairs {}
            if {$kind eq "capacitor"} {
                lappend pairs plate-plate {0 1} judged
            } else {
                set in_substrate [expr {[lindex $terminals 3] eq $substrate}]
                foreach {pair ends} $mos_pairs {
                    lappend pairs $pair $ends [expr {$in_substrate && [string match bulk-* $pair] ? "substrate" : "judged"}]
                }
                lappend pairs gate-bulk {1 3} [expr {$in_substrate ? "substrate" : "judged"}]
            }
            foreach {pair ends group} $pairs {
                lassign $ends a b
                set largest [lindex [dict get $worst $group] 0]
                set peak 0.0
                set acrosses {}
                foreach va [lindex $waves $a] vb [lindex $waves $b] t $time {
                    set across [expr {abs($va - $vb)}]
                    lappend acrosses $across
                    set peak [expr {max($peak, $across)}]
                    if {$across > $largest} {
                        set largest $across
                        dict set worst $group [list $across $name $device_name $pair $t]
                    }
                }
                if {$group eq "judged" && $peak > [lindex [dict get $worst held] 0]} {
                    lassign [held $time $acrosses] volts start
                    if {$volts > [lindex [dict get $worst held] 0]} {
                        dict set worst held [list $volts $name $device_name $pair $start]
                    }
                }
            }
        }
    }
    return $worst
}

# largest level that a waveform holds for the whole hold time, and the start of that window:
# the sliding minimum over every window [t, t + hold] that ends inside the waveform
proc stress::held {time values} {
    variable hold
    set count [llength $time]
    set best -1.0
    set best_start ""
    set window {}
    set head 0
    set last -1
    for {set first 0} {$first < $count} {incr first} {
        set end [expr {[lindex $time $first] + $hold}]
        if {$end > [lindex $time end]} break
        while {$last + 1 < $count && [lindex $time [expr {$last + 1}]] <= $end} {
            incr last
            set value [lindex $values $last]
            while {[llength $window] > $head && [lindex $values [lindex $window end]] >= $value} {
                set window [lreplace $window end end]
            }
            lappend window $last
        }
        while {[lindex $window $head] < $first} { incr head }
        set low [lindex $values [lindex $window $head]]
        if {$low > $best} {
            set best $low
            set best_start [lindex $time $first]
        }
    }
    if {$best_start eq ""} { error "waveform is shorter than the hold time of $hold s" }
    return [list $best $best_start]
}

proc stress::read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

if {[info exists argv0] && [file tail $argv0] eq "stress.tcl"} {
    if {[llength $argv] != 3} { puts stderr "usage: stress.tcl CELL RAW SUBSTRATE"; exit 1 }
    lassign $argv cell raw substrate
    foreach name {SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists env($name)]} { puts stderr "$name is not set"; exit 1 }
    }
    set vdd $env(SIGNOFF_VDD)
    if {![string is double -strict $vdd]} { puts stderr "garbled supply '$vdd'"; exit 1 }
    set columns [stress::read_raw [file join $env(SIGNOFF_DIR) $raw]]
    set deck [stress::read_text [file join $env(SIGNOFF_DIR) run.sp]]
    set worst [stress::worst $columns [stress::read_text $env(SIGNOFF_NETLIST)] $deck $cell $substrate]
    foreach group {judged substrate} figure {stress_max_v substrate_max_v} {
        lassign [dict get $worst $group] volts instance device pair time
        if {$volts < 0} continue
        puts [format "largest %s: %s.%s %s at %.3f ns" $group $instance $device $pair [expr {$time * 1e9}]]
        puts [format "%s = %.4f" $figure $volts]
    }
    lassign [dict get $worst judged] volts
    puts [format "stress_margin_mv = %.1f" [expr {1000 * ($vdd - $volts)}]]
    lassign [dict get $worst held] volts instance device pair time
    puts [format "largest held for %.0f ps: %s.%s %s from %.3f ns" [expr {$stress::hold * 1e12}] $instance $device $pair [expr {$time * 1e9}]]
    puts [format "stress_held_v = %.4f" $volts]
    puts [format "held_margin_mv = %.1f" [expr {1000 * ($vdd - $volts)}]]
}
