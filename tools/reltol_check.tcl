# reservoir spread of a converter run's final pass, again at half its reltol
source [file join [file dirname [info script]] trim_table.tcl]

set run [lindex $argv 0]
set final [file join $run trim_final]
set half [file join $run trim_final_half]
if {![file exists [file join $final conversions.txt]]} { puts stderr "no final pass in $run"; exit 1 }

for {set part 0} {$part < $deck::parts} {incr part} {
    set from [file join $final part_$part]
    set to [file join $half part_$part]
    file mkdir $to
    foreach name {.spiceinit writes.vec} { file copy -force [file join $from $name] $to }
    set file [open [file join $from converter.sp]]
    set deck [read $file]
    close $file
    if {![regexp {reltol=([0-9.eE+-]+)} $deck -> reltol]} { puts stderr "no reltol in the final pass"; exit 1 }
    set halved [expr {$reltol / 2.0}]
    set file [open [file join $to converter.sp] w]
    puts -nonewline $file [regsub {reltol=[0-9.eE+-]+} $deck "reltol=$halved"]
    close $file
}

deck::run $half
set spreads {}
foreach pass [list $final $half] {
    lappend spreads [expr {1e3 * [measure::spread [lmap r [trim::read_pass [file join $pass conversions.txt]] { dict get $r vres_apply }]]}]
}
lassign $spreads full halfway
puts [format "spread at reltol %g: %.4f mV" $reltol $full]
puts [format "spread at reltol %g: %.4f mV" $halved $halfway]
puts [format "difference: %.4f mV" [expr {$halfway - $full}]]
