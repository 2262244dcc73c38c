# per-sample values of one printed figure from a signoff sim folder, and their summary
source [file join [file dirname [info script]] measure.tcl]

namespace eval mc {}

# "name = value" lines of every sample's log (a deck's run.log or a command's command.log)
# under folder, by sample folder name
proc mc::collect {folder name} {
    set result [dict create]
    foreach log [lsort [glob -nocomplain -directory $folder -type f */run.log */command.log]] {
        set file [open $log]
        set text [read $file]
        close $file
        set values [regexp -all -inline -line "^$name = (\\S+)\\s*$" $text]
        if {[llength $values] == 0} { error "no $name in $log" }
        set value [lindex $values end]
        if {![string is double -strict $value]} { error "garbled $name in $log: '$value'" }
        dict set result [file tail [file dirname $log]] $value
    }
    if {[dict size $result] == 0} { error "no sample logs under $folder" }
    return $result
}

# mean, sigma and the value of largest magnitude with its sample
proc mc::summary {values} {
    set n [dict size $values]
    set worst ""
    dict for {sample value} $values {
        if {$worst eq "" || abs($value) > abs([lindex $worst 1])} { set worst [list $sample $value] }
    }
    set mean [measure::mean [dict values $values]]
    set squares 0.0
    dict for {sample value} $values { set squares [expr {$squares + ($value - $mean) ** 2}] }
    set sigma [expr {$n > 1 ? sqrt($squares / ($n - 1)) : 0.0}]
    return [list $mean $sigma {*}$worst]
}

# samples whose value lies beyond limit either side, in sample order
proc mc::beyond {values limit} {
    if {![string is double -strict $limit] || $limit < 0} { error "limit must be a number of 0 or more, got '$limit'" }
    set result {}
    dict for {sample value} $values {
        if {abs($value) > $limit} { lappend result $sample }
    }
    return $result
}

# with a limit, a sample beyond it either side fails the run
if {[info exists argv0] && [file tail $argv0] eq "mc_summary.tcl"} {
    if {[llength $argv] ni {3 4}} { puts stderr "usage: mc_summary.tcl FOLDER NAME UNIT ?LIMIT?"; exit 2 }
    lassign $argv folder name unit limit
    if {[catch {mc::collect $folder $name} values]} { puts stderr $values; exit 1 }
    dict for {sample value} $values { puts [format "%-20s %s = %.4f %s" $sample $name $value $unit] }
    lassign [mc::summary $values] mean sigma sample worst
    puts [format "%s over %d samples: mean %.4f, sigma %.4f, largest magnitude %.4f %s (%s)" \
        $name [dict size $values] $mean $sigma $worst $unit $sample]
    if {$limit eq ""} { exit 0 }
    if {[catch {mc::beyond $values $limit} outside]} { puts stderr $outside; exit 1 }
    if {[llength $outside] == 0} {
        puts "$name within $limit $unit either side in all [dict size $values] samples"
        exit 0
    }
    puts "$name beyond $limit $unit in [llength $outside] of [dict size $values] samples: [join $outside {, }]"
    exit 1
}
