# model libraries, temperature and parameters of one corner, for hand-run block decks
# usage: corner_header.tcl NAME, corner_header.tcl PROCESS VDD TEMP PASSIVES for a crossing, or
# corner_header.tcl NAME mismatch SEED for one fixed-seed mismatch sample of a corner
set corners {
    typ  {tt 1.2 27 typ}
    slow {ss 1.08 -40 wcs}
    fast {ff 1.32 85 bcs}
}

proc crossing {process vdd temp passive} {
    if {$process ni {tt ss ff sf fs}} { error "unknown process '$process'" }
    if {$passive ni {typ wcs bcs}} { error "unknown passives '$passive'" }
    foreach value [list $vdd $temp] {
        if {![string is double -strict $value]} { error "not a number: '$value'" }
    }
    if {$vdd < 1.08 || $vdd > 1.32} { error "supply $vdd V outside 1.08 to 1.32 V" }
    if {$temp < -40 || $temp > 85} { error "temperature $temp C outside -40 to 85 C" }
    return [list $process $vdd $temp $passive]
}

proc header {name process vdd temp passive} {
    global env
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set lines [list "* $name"]
    lappend lines ".lib $models/cornerMOSlv.lib mos_$process"
    lappend lines ".lib $models/cornerMOShv.lib mos_$process"
    foreach {lib kind} {cornerRES.lib res cornerCAP.lib cap cornerHBT.lib hbt} { lappend lines ".lib $models/$lib ${kind}_$passive" }
    lappend lines ".lib $models/cornerDIO.lib dio_$process"
    lappend lines ".temp $temp"
    lappend lines ".param vdd=$vdd vref=0.9 vcm=0.6"
    return [join $lines \n]
}

# the same with the kit's mismatch libraries and a fixed seed
proc mismatch_header {name process vdd temp passive seed} {
    if {![string is integer -strict $seed] || $seed < 1} { error "seed must be a positive integer, got '$seed'" }
    set lines {}
    foreach line [split [header $name $process $vdd $temp $passive] \n] {
        if {[regexp {^\.lib (\S+) ((mos|res|cap|hbt)_\S+)$} $line -> path section]} {
            set line ".lib $path ${section}_mismatch"
        }
        lappend lines $line
    }
    lappend lines ".option seed=$seed"
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq "corner_header.tcl"} {
    if {[llength $argv] == 3 && [lindex $argv 1] eq "mismatch"} {
        lassign $argv name word seed
        if {![dict exists $corners $name]} { puts stderr "unknown corner '$name'"; exit 2 }
        if {[catch {mismatch_header $name {*}[dict get $corners $name] $seed} text]} { puts stderr $text; exit 2 }
        puts $text
        exit 0
    }
    if {[llength $argv] == 1} {
        set name [lindex $argv 0]
        if {![dict exists $corners $name]} { puts stderr "unknown corner '$name'"; exit 2 }
        set setting [dict get $corners $name]
    } elseif {[llength $argv] == 4} {
        if {[catch {crossing {*}$argv} setting]} { puts stderr $setting; exit 2 }
        set name [join $argv _]
    } else {
        puts stderr "usage: corner_header.tcl typ|slow|fast, PROCESS VDD TEMP PASSIVES, or typ|slow|fast mismatch SEED"
        exit 2
    }
    puts [header $name {*}$setting]
}
