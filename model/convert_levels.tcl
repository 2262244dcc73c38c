# usage: tclsh model/convert_levels.tcl PARAMS VCM WORKDIR [--tables HOST_WRITES] LEVEL... (differential
# volts); prints one code a line
source [file join [file dirname [info script]] model.tcl]

set usage "usage: tclsh model/convert_levels.tcl PARAMS VCM WORKDIR \[--tables HOST_WRITES\] LEVEL..."
if {[llength $argv] < 4} {
    puts stderr $usage
    exit 2
}
lassign $argv params_path vcm dir
set levels [lrange $argv 3 end]
set tables ""
if {[lindex $levels 0] eq "--tables"} {
    set tables [lindex $levels 1]
    set levels [lrange $levels 2 end]
    if {$tables eq "" || [llength $levels] == 0} {
        puts stderr $usage
        exit 2
    }
}
foreach level [list $vcm {*}$levels] {
    if {![string is double -strict $level]} { puts stderr "'$level' is not a voltage"; exit 2 }
}

if {[catch {
    set params_path [file normalize $params_path]
    set params [model::read_params $params_path]
    set binary [model::build [file join $dir obj]]
    if {$tables eq ""} {
        set entries [model::trim_aux_model $binary $dir $params $params_path $vcm {}]
        set gains [model::trim_gain $binary $dir $params $params_path $entries $vcm {}]
    } else {
        lassign [model::read_host_writes $tables] entries gains
    }
    set records [model::convert $binary $dir levels $params_path $levels $entries $gains $vcm +noise_off]
} message]} {
    puts stderr "model conversion failed: $message"
    exit 1
}
foreach r $records { puts [lindex $r 0] }
