package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. .. model model.tcl]

set dir [makeDirectory model_test]

# a complete parameter file: cleared drops of 40 mV less 1 mV a code from the middle,
# aux bits of 0.5 mV, 1 mV, 2 mV and so on
proc parameter_lines {} {
    set lines {"# typical" "vref = 0.9" "vdd=1.2" "temperature = 27   # C"}
    foreach key $model::keys {
        if {$key in {vref vdd temperature}} continue
        if {[regexp {^drop_cleared_v_(\d+)$} $key -> c]} {
            lappend lines "$key = [expr {0.040 - 0.001 * abs($c - 7.5)}]"
        } elseif {[regexp {^drop_aux_v_(\d+)$} $key -> b]} {
            lappend lines "$key = [expr {0.0005 * (1 << $b)}]"
        } else {
            lappend lines "$key = 1e-15"
        }
    }
    return $lines
}

proc write_params {name lines} {
    set path [file join $::dir $name]
    model::write_lines $path $lines
    return $path
}

test read {values, spacing and comments are read} -body {
    set params [model::read_params [write_params good.txt [parameter_lines]]]
    list [dict get $params vdd] [dict get $params temperature] [dict get $params drop_cleared_v_0]
} -result {1.2 27 0.0325}

test missing {a missing key fails} -body {
    model::read_params [write_params missing.txt [lsearch -all -inline -not [parameter_lines] "reservoir_f *"]]
} -returnCodes error -result "[file join $dir missing.txt] lacks reservoir_f"

test garbled {a value that is not a number fails} -body {
    model::read_params [write_params garbled.txt [list {*}[parameter_lines] "unit_f = 2.18f"]]
} -returnCodes error -match glob -result {*is not name = number*}

test no_file {a missing file fails} -body {
    model::read_params [file join $dir absent.txt]
} -returnCodes error -match glob -result {*no such file*}

# the deepest codes 7 and 8 take no aux charge; code 0 is 7 mV shallower, which is 14
# steps of 0.5 mV
test trim_aux {entries equalise the drop} -body {
    set params [model::read_params [write_params good.txt [parameter_lines]]]
    model::trim_aux $params
} -result {14 12 10 8 6 4 2 0 0 2 4 6 8 10 12 14}

test trim_aux_order {a deeper code at the other end takes the smaller entry} -body {
    set params [model::read_params [write_params good.txt [parameter_lines]]]
    dict set params drop_cleared_v_0 0.0345
    dict set params drop_cleared_v_15 0.0305
    list [lindex [model::trim_aux $params] 0] [lindex [model::trim_aux $params] 15]
} -result {10 18}

test slope {a known slope} -body {
    format %.3f [model::slope {0 1 2 3} {1 -1 -3 -5}]
} -result -2.000

test slope_flat {one input alone fails} -body {
    model::slope {1 1 1} {0 1 2}
} -returnCodes error -match glob -result {*two distinct inputs*}

test bin_centres {centres between thresholds 0.1 V apart, the ends half a bin out} -body {
    set params [dict create]
    for {set k 0} {$k < 15} {incr k} { dict set params coarse_threshold_v_$k [expr {0.1 * ($k - 7)}] }
    set centres [model::bin_centres $params]
    list [format %.3f [lindex $centres 0]] [format %.3f [lindex $centres 1]] [format %.3f [lindex $centres end]] [llength $centres]
} -result {-0.750 -0.650 0.750 16}

test bin_centres_order {falling thresholds fail} -body {
    set params [dict create]
    for {set k 0} {$k < 15} {incr k} { dict set params coarse_threshold_v_$k [expr {0.1 * ($k - 7)}] }
    dict set params coarse_threshold_v_9 0.05
    model::bin_centres $params
} -returnCodes error -match glob -result {*do not rise*}

test characterisation_folder {the bench's own folder outside a run, a shared one named by corner and contents inside} -body {
    set run [file join $dir run]
    file mkdir [file join $run spec model typ] [file join $dir plain]
    close [open [file join $run .signoff] w]
    foreach {name text} {header.spice "* typ" cells.spice "* cells\nR1 a b 1k" named.spice "* cells of another bench\nR1 a b 1k"
            other.spice "* cells\nR1 a b 2k"} {
        set file [open [file join $dir $name] w]; puts $file [subst $text]; close $file
    }
    set bench [file join $run spec model typ]
    lassign [model::characterisation $bench typ $dir/header.spice $dir/named.spice] named_name
    lassign [model::characterisation $bench typ $dir/header.spice $dir/cells.spice] name folder
    lassign [model::characterisation $bench typ $dir/header.spice $dir/other.spice] other_name
    lassign [model::characterisation [file join $dir plain] typ $dir/header.spice $dir/cells.spice] - plain_folder
    file delete -force $run
    list [string match characterise-typ-* $name] [expr {$folder eq [file join [file normalize $run] shared $name params]}] \
        [expr {$other_name ne $name}] [expr {$named_name eq $name}] [expr {$plain_folder eq [file join $dir plain characterise]}] \
        [catch {model::characterisation $bench typ $dir/none.spice $dir/cells.spice}]
} -result {1 1 1 1 1 1}

# host writes of entries 100 down to 85 and gains from -8 up, in the trim's order
proc host_lines {} {
    set lines {}
    for {set c 0} {$c < 16} {incr c} { lappend lines "$c [expr {100 - $c}]" }
    for {set c 0} {$c < 16} {incr c} { lappend lines "[expr {16 + $c}] [expr {($c - 8) & 63}]" }
    return $lines
}

test host_writes {entries and signed gains are read back} -body {
    lassign [model::read_host_writes [write_params host.txt [host_lines]]] entries gains
    list [lrange $entries 0 1] [lindex $entries end] [lrange $gains 0 1] [lindex $gains end]
} -result {{100 99} 85 {-8 -7} 7}

test host_writes_order {lines in another order give the same tables} -body {
    set forward [model::read_host_writes [write_params host.txt [host_lines]]]
    set backward [model::read_host_writes [write_params host_reversed.txt [lreverse [host_lines]]]]
    expr {$forward eq $backward}
} -result 1

test host_writes_missing {an address never written fails} -body {
    model::read_host_writes [write_params host_missing.txt [lrange [host_lines] 0 end-1]]
} -returnCodes error -result "[file join $dir host_missing.txt] never writes address 31"

test host_writes_garbled {a line that is not two integers fails} -body {
    model::read_host_writes [write_params host_garbled.txt [list {*}[host_lines] "3 x"]]
} -returnCodes error -result "[file join $dir host_garbled.txt] line 33 is not an address and data: 3 x"

test host_writes_range {a gain beyond six bits fails} -body {
    model::read_host_writes [write_params host_range.txt [list {*}[host_lines] "20 64"]]
} -returnCodes error -result "[file join $dir host_range.txt] line 33 writes 64 to address 20"

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
