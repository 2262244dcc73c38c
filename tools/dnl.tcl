# major-transition dnl of the two main dacs from their measured weights
source [file join [file dirname [info script]] sar.tcl]

namespace eval dnl {
    # group order of the dac_dnl bench: per side 15 segments, then fine bits 6 to 0
    variable groups_per_side 22
}

# read "index top_p top_n vres" rows; index -1 and 44 are the baselines
proc dnl::read_weights {path} {
    variable groups_per_side
    set count [expr {2 * $groups_per_side}]
    set file [open $path]
    set rows [split [string trim [read $file]] \n]
    close $file
    foreach row $rows {
        if {[llength $row] != 4} { error "garbled row in $path: '$row'" }
        lassign $row index top_p top_n vres
        foreach value [list $index $top_p $top_n $vres] {
            if {![string is double -strict $value]} { error "garbled value in $path: '$row'" }
        }
        set data([expr {int($index)}]) [list $top_p $top_n [expr {$vres + 0.9}]]
    }
    for {set k -1} {$k <= $count} {incr k} {
        if {![info exists data($k)]} { error "row $k missing in $path" }
    }

    # baseline drift is taken as linear between the two idle reads
    lassign $data(-1) p0 n0
    lassign $data($count) p1 n1
    set weights {}
    for {set k 0} {$k < $count} {incr k} {
        lassign $data($k) top_p top_n vres
        set share [expr {($k + 1.0) / ($count + 1)}]
        if {$k < $groups_per_side} {
            set delta [expr {$top_p - ($p0 + $share * ($p1 - $p0))}]
        } else {
            set delta [expr {$top_n - ($n0 + $share * ($n1 - $n0))}]
        }
        lappend weights [expr {$delta / $vres}]
    }
    return $weights
}

# read "index top vres" rows of one side; index -1 and 22 are the baselines
proc dnl::read_side_weights {path} {
    variable groups_per_side
    set file [open $path]
    set rows [split [string trim [read $file]] \n]
    close $file
    foreach row $rows {
        if {[llength $row] != 3} { error "garbled row in $path: '$row'" }
        foreach value $row {
            # string is double takes nan and inf
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} { error "garbled value in $path: '$row'" }
        }
        lassign $row index top vres
        set data([expr {int($index)}]) [list $top $vres]
    }
    for {set k -1} {$k <= $groups_per_side} {incr k} {
        if {![info exists data($k)]} { error "row $k missing in $path" }
    }
    set first [lindex $data(-1) 0]
    set last [lindex $data($groups_per_side) 0]
    set weights {}
    for {set k 0} {$k < $groups_per_side} {incr k} {
        lassign $data($k) top vres
        set share [expr {($k + 1.0) / ($groups_per_side + 1)}]
        lappend weights [expr {($top - ($first + $share * ($last - $first))) / $vres}]
    }
    return $weights
}

# both sides of the converter drawn as this one side
proc dnl::major_side {weights} {
    return [major [concat $weights $weights]]
}

# split 44 weights into segment and fine lists of each side (fine listed bit 6 first)
proc dnl::sides {weights} {
    variable groups_per_side
    set p [lrange $weights 0 [expr {$groups_per_side - 1}]]
    set n [lrange $weights $groups_per_side end]
    return [list [lrange $p 0 14] [lrange $p 15 end] [lrange $n 0 14] [lrange $n 15 end]]
}

# real level in lsb of coarse code c with the given fine decisions
proc dnl::level {weights c decisions} {
    lassign [sides $weights] seg_p fine_p seg_n fine_n
    set lsb [expr {([tcl::mathop::+ {*}$seg_p] + [tcl::mathop::+ {*}$seg_n]) / 960.0}]
    set sum 0.0
    for {set k 0} {$k < $c} {incr k} { set sum [expr {$sum + [lindex $seg_n $k]}] }
    for {set k 0} {$k < 15 - $c} {incr k} { set sum [expr {$sum - [lindex $seg_p $k]}] }
    foreach d $decisions wp $fine_p wn $fine_n {
        if {$d eq ""} break
        set sum [expr {$d ? $sum + $wn : $sum - $wp}]
    }
    return [expr {$sum / $lsb}]
}

# worst of: each coarse boundary across its two configurations, and each
# binary carry (three or more fine capacitors change) inside every coarse code
proc dnl::major {weights} {
    set worst 0.0
    for {set j 1} {$j < 16} {incr j} {
        set boundary [expr {64 * $j - 512}]
        foreach t [list [expr {$boundary - 1}] $boundary [expr {$boundary + 1}]] {
            set below [level $weights [expr {$j - 1}] [sar::transition_state [expr {$j - 1}] $t]]
            set above [level $weights $j [sar::transition_state $j $t]]
            set worst [expr {max($worst, abs($above - $below))}]
        }
    }
    for {set c 0} {$c < 16} {incr c} {
        set centre [sar::coarse_level $c]
        for {set t [expr {$centre - 33}]} {$t < $centre + 33} {incr t} {
            set low [sar::transition_state $c $t]
            set high [sar::transition_state $c [expr {$t + 1}]]
            if {[changed $low $high] < 3} continue
            set step [expr {[level $weights $c $high] - [level $weights $c $low]}]
            set worst [expr {max($worst, abs($step - 1.0))}]
        }
    }
    return $worst
}

# fine capacitors that differ between two states
proc dnl::changed {first second} {
    set count 0
    for {set k 0} {$k < 7} {incr k} {
        set a [lindex $first $k]
        set b [lindex $second $k]
        if {$a ne $b} {
            incr count [expr {($a eq "" || $b eq "") ? 1 : 2}]
        }
    }
    return $count
}

if {[info exists argv0] && [file tail $argv0] eq "dnl.tcl"} {
    set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {[lindex $argv 0] eq "side"} {
        set weights [dnl::read_side_weights [file join $dir side_weights.txt]]
        puts [format "dnl_major_lsb = %.4f" [dnl::major_side $weights]]
    } else {
        set weights [dnl::read_weights [file join $dir dac_weights.txt]]
        puts [format "dnl_major_lsb = %.4f" [dnl::major $weights]]
    }
}
