# tclsh tests/logic/reset.tcl [DIR] prints reset_unknowns = N and exits non-zero on any unknown output bit; DIR defaults to $SIGNOFF_DIR/reset, else build/logic/reset
set root [file normalize [file join [file dirname [info script]] .. ..]]

namespace eval reset {}

# distinct output bits reported unknown in the simulation's log, which must have run its checks
proc reset::unknowns {text} {
    if {![regexp -line {^reset_checks = (\d+)$} $text -> checks] || $checks == 0} {
        error "the reset simulation did not finish its checks"
    }
    set bits {}
    foreach line [split $text \n] {
        if {[regexp {^unknown (\S+) at \d+ ps$} $line -> bit]} {
            dict set bits $bit 1
        } elseif {[string match unknown* $line]} {
            error "garbled line: '$line'"
        }
    }
    return [dict size $bits]
}

proc reset::run {root dir} {
    file mkdir $dir
    set image [file join $dir reset.vvp]
    exec iverilog -g2012 -Wall -Wno-timescale -o $image -s reset_tb \
        [file join $root tests logic reset_tb.sv] [file join $root rtl sar_ctrl.sv] 2>@1
    set text [exec vvp -n $image]
    set file [open [file join $dir reset.log] w]
    puts $file $text
    close $file
    return [reset::unknowns $text]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 0} {
        set dir [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set dir [file join $env(SIGNOFF_DIR) reset]
    } else {
        set dir [file join $root build logic reset]
    }
    if {[catch {reset::run $root $dir} count]} {
        puts stderr "reset test failed: $count"
        exit 1
    }
    puts "reset_unknowns = $count"
    if {$count > 0} {
        puts stderr "unknown output bits after reset, listed in [file join $dir reset.log]"
        exit 1
    }
}
