package require tcltest
namespace import tcltest::*
set script [file normalize [file join [file dirname [info script]] .. .. tools once.tcl]]
source $script

set work [file join [tcltest::temporaryDirectory] once_test]
file delete -force $work

# a signoff run with two bench folders, and a command that counts its own runs
proc run_folder {} {
    global work
    file delete -force $work
    file mkdir [file join $work run spec bench typ] [file join $work run spec bench slow] [file join $work plain]
    close [open [file join $work run .signoff] w]
    set file [open [file join $work count.sh] w]
    puts $file {echo x >> "$1"; sleep 1; echo "figure = $(wc -l < "$1")"; exit $2}
    close $file
}

proc call {folder status {background 0}} {
    global work script env
    set env(SIGNOFF_DIR) $folder
    set command [list tclsh $script counted -- sh [file join $work count.sh] [file join $work runs.txt] $status]
    if {$background} {
        exec sh -c {"$@" > "$0/out.txt" 2>&1; echo $? > "$0/done.txt"} $folder {*}$command &
        return
    }
    set code 0
    if {[catch {exec {*}$command > $folder/out.txt 2>@1}]} { set code [once::status $::errorCode] }
    return $code
}

proc runs {} {
    global work
    set file [open [file join $work runs.txt]]
    set count [llength [split [string trim [read $file]] "\n"]]
    close $file
    return $count
}

proc output {folder} {
    set file [open $folder/out.txt]
    set text [read $file]
    close $file
    return $text
}

test run_root {the folder holding .signoff} -setup run_folder -body {
    list [expr {[once::run_root $work/run/spec/bench/typ] eq [file normalize $work/run]}] [once::run_root $work/plain]
} -result {1 {}}

test two_concurrent_callers {the second waits and prints the first one's output} -setup run_folder -body {
    set typ $work/run/spec/bench/typ
    set slow $work/run/spec/bench/slow
    call $typ 0 1
    after 200
    set code [call $slow 0]
    while {![file exists $typ/done.txt]} { after 100 }
    set kept [lmap folder [list $typ $slow] { string match "kept from the run in *" [output $folder] }]
    list $code [runs] [string match "*figure = 1*" [output $typ]] [string match "*figure = 1*" [output $slow]] \
        [expr {[lsort $kept] eq {0 1}}]
} -result {0 1 1 1 1}

test failure_kept {a failed first run fails every later caller with its status} -setup run_folder -body {
    list [call $work/run/spec/bench/typ 3] [call $work/run/spec/bench/slow 0] [runs]
} -result {3 3 1}

test outside_a_run {without .signoff the command runs each time} -setup run_folder -body {
    list [call $work/plain 0] [call $work/plain 0] [runs] [string match "*figure = 2*" [output $work/plain]]
} -result {0 0 2 1}

test garbled_status {a kept status that is not a number fails} -setup run_folder -body {
    file mkdir $work/run/shared/counted
    foreach {name text} {status oops caller x stdout {}} {
        set file [open $work/run/shared/counted/$name w]; puts $file $text; close $file
    }
    once::locked $work/run/shared/counted {true} x
} -returnCodes error -match glob -result {garbled status*}

test content_key {known hash, order matters, a missing file fails} -setup run_folder -body {
    set a $work/a.txt
    set b $work/b.txt
    set file [open $a w]; puts -nonewline $file abc; close $file
    set file [open $b w]; puts -nonewline $file abd; close $file
    list [once::content_key [list $a]] [expr {[once::content_key [list $a $b]] ne [once::content_key [list $b $a]]}] \
        [catch {once::content_key [list $work/none.txt]}] [catch {once::content_key {}}]
} -result {7ac1b65bee71 1 1 1}

test content_key_comments {with a comment prefix, comment lines leave the key alone and other lines do not} -setup run_folder -body {
    foreach {name text} {a.sp "* bench convert\nR1 a b 1k" b.sp "* bench model\nR1 a b 1k" c.sp "* bench model\nR1 a b 2k"} {
        set file [open $work/$name w]; puts -nonewline $file [subst $text]; close $file
    }
    list [expr {[once::content_key $work/a.sp *] eq [once::content_key $work/b.sp *]}] \
        [expr {[once::content_key $work/b.sp *] ne [once::content_key $work/c.sp *]}] \
        [expr {[once::content_key $work/a.sp] ne [once::content_key $work/b.sp]}]
} -result {1 1 1}

test usage {a call without its separator fails} -body {
    exec tclsh $script counted sh x
} -returnCodes error -match glob -result {usage*}

file delete -force $work
cleanupTests
