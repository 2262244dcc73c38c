# usage: tclsh tools/once.tcl NAME -- COMMAND...
# Inside a signoff run, the first caller of NAME runs COMMAND and keeps its output and exit status
# under the run's folder (shared/NAME); every later caller of NAME in the same run waits for it and
# prints the kept output and exits with the kept status. Outside a signoff run COMMAND simply runs.
package require sha1
namespace eval once {}

# folder holding .signoff above dir, or "" outside a signoff run
proc once::run_root {dir} {
    set dir [file normalize $dir]
    while {1} {
        if {[file exists [file join $dir .signoff]]} { return $dir }
        set parent [file dirname $dir]
        if {$parent eq $dir} { return "" }
        set dir $parent
    }
}

# kept folder of NAME for a bench folder, or "" outside a signoff run
proc once::folder {dir name} {
    set root [run_root $dir]
    if {$root eq ""} { return "" }
    return [file join $root shared $name]
}

# short hash of the files' contents, in order; lines that begin with the comment prefix, if one
# is given, are left out, because signoff heads each bench's copy of a netlist with its own name
proc once::content_key {paths {comment ""}} {
    if {[llength $paths] == 0} { error "no files to key on" }
    set text ""
    foreach path $paths {
        if {![file readable $path]} { error "cannot read $path" }
        set file [open $path rb]
        set data [read $file]
        close $file
        if {$comment ne ""} {
            set kept {}
            foreach line [split $data \n] {
                if {![string equal -length [string length $comment] $comment $line]} { lappend kept $line }
            }
            set data [join $kept \n]
        }
        append text [string length $data] : $data
    }
    return [string range [sha1::sha1 -hex $text] 0 11]
}

# exit status of a finished exec, from its error code
proc once::status {code} {
    if {[lindex $code 0] eq "CHILDSTATUS"} { return [lindex $code 2] }
    return 1
}

# under the lock: run unless a kept result exists, then print it
proc once::locked {folder command caller} {
    set status_path [file join $folder status]
    if {![file exists $status_path]} {
        file mkdir $folder
        set status 0
        if {[catch {exec {*}$command > [file join $folder stdout] 2>@stderr}]} {
            set status [status $::errorCode]
        }
        set file [open [file join $folder caller] w]
        puts $file $caller
        close $file
        set file [open $status_path w]
        puts $file $status
        close $file
    } else {
        set file [open [file join $folder caller]]
        puts "kept from the run in [string trim [read $file]]"
        close $file
    }
    set file [open [file join $folder stdout]]
    puts -nonewline [read $file]
    close $file
    set file [open $status_path]
    set status [string trim [read $file]]
    close $file
    if {![string is integer -strict $status]} { error "garbled status in $status_path" }
    return $status
}

proc once::main {argv} {
    global env
    if {[lindex $argv 0] eq "--locked"} {
        lassign $argv - folder caller
        return [locked $folder [lrange $argv 3 end] $caller]
    }
    set separator [lsearch -exact $argv --]
    if {$separator != 1 || [llength $argv] < 3} { error "usage: once.tcl NAME -- COMMAND..." }
    set name [lindex $argv 0]
    set command [lrange $argv 2 end]
    set here [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
    set folder [folder $here $name]
    if {$folder eq ""} {
        if {[catch {exec {*}$command >@stdout 2>@stderr}]} { return [status $::errorCode] }
        return 0
    }

    # flock lets go when its holder dies, so a killed first caller leaves no kept result
    file mkdir [file dirname $folder]
    if {[catch {exec flock [file join [file dirname $folder] $name.lock] \
            [info nameofexecutable] [info script] --locked $folder [file normalize $here] {*}$command >@stdout 2>@stderr}]} {
        return [status $::errorCode]
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {once::main $argv} result]} {
        puts stderr $result
        exit 2
    }
    exit $result
}
