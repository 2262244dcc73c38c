# model bench: the model's own tables, a 1.8 Vpp sine at 2007/4096 of fs, then a code-density ramp
# usage: tclsh benches/model.tcl [PARAMS]; PARAMS defaults to $MODEL_PARAMS, and without either
# the bench characterises the blocks at its corner first (model/characterise.tcl)
source [file join [file dirname [info script]] .. model model.tcl]
source [file join [file dirname [info script]] .. tools spectrum.tcl]
source [file join [file dirname [info script]] .. tools linearity.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VCM} {
    if {![info exists env($name)]} { puts stderr "$name is not set"; exit 2 }
}
if {[llength $argv] > 0} {
    set params_path [lindex $argv 0]
} elseif {[info exists env(MODEL_PARAMS)]} {
    set params_path $env(MODEL_PARAMS)
} else {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} { puts stderr "$name is not set"; exit 2 }
    }
    lassign [model::characterisation $env(SIGNOFF_DIR) $env(SIGNOFF_CORNER) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)] \
        shared characterised
    if {[catch {exec tclsh [file join $model::root tools once.tcl] $shared -- \
            tclsh [file join $model::root model characterise.tcl] $env(SIGNOFF_CORNER) $characterised \
            > [file join $env(SIGNOFF_DIR) characterise.log] 2>@1} message]} {
        puts stderr "characterisation failed: $message; see characterise.log"
        exit 1
    }
    set params_path [file join $characterised params.txt]
}
set params_path [file normalize $params_path]
if {![file readable $params_path]} {
    puts stderr "no model parameters at $params_path"
    exit 1
}

set dir [file join $env(SIGNOFF_DIR) model]
set vcm $env(SIGNOFF_VCM)
set cycles 2007
set count 4096
set seed 11
set ramp_limit 1.0
set ramp_per_lsb 128

if {[catch {
    set params [model::read_params $params_path]
    set binary [model::build [file join $dir obj]]

    # tables
    set entries [model::trim_aux_model $binary $dir $params $params_path $vcm {}]
    set gains [model::trim_gain $binary $dir $params $params_path $entries $vcm {}]
    set cleared [lrepeat 16 0]
    set ideal_gains [model::trim_gain $binary $dir $params $params_path $cleared $vcm +ideal_reservoir]

    # sine runs, one seed for all
    set sine [model::sine 0.9 $cycles $count]
    set runs {
        trimmed {entries gains {}}
        aux_off {cleared gains {}}
        ideal_switch {entries gains +ideal_switch}
        ideal_reservoir {cleared ideal_gains +ideal_reservoir}
    }
    foreach {name run} $runs {
        lassign $run aux gain options
        set records($name) [model::convert $binary $dir $name $params_path $sine [set $aux] [set $gain] $vcm \
            [list +seed=$seed {*}$options]]
        set bins($name) [spectrum::power [lmap r $records($name) { lindex $r 0 }]]
    }

    # code density on a rising ramp past both ends of full scale, trimmed tables, noise on
    set step [expr {1.8 / 1024 / $ramp_per_lsb}]
    set ramp_count [expr {int(2 * $ramp_limit / $step) + 1}]
    set ramp {}
    for {set n 0} {$n < $ramp_count} {incr n} { lappend ramp [expr {-$ramp_limit + $n * $step}] }
    set ramp_records [model::convert $binary $dir ramp $params_path $ramp $entries $gains $vcm [list +seed=$seed]]
    set linearity [linearity::analyse [linearity::histogram [lmap r $ramp_records { lindex $r 0 }]]]
    linearity::write_file [file join $env(SIGNOFF_DIR) linearity.txt] $linearity [list \
        "model at $env(SIGNOFF_CORNER), parameters $params_path" \
        "code density of $ramp_count levels from -$ramp_limit to $ramp_limit V differential, $ramp_per_lsb a 1.8 Vpp lsb, seed $seed, trimmed tables" \
        "dnl against the mean width of codes 1 to 1022, inl of each code's lower transition about the endpoint line"]
} message]} {
    puts stderr "model bench failed: $message"
    exit 1
}

# reservoir after apply over the coarse codes of the trimmed run
set applied [dict create]
foreach r $records(trimmed) {
    lassign $r code coarse vres_apply
    dict lappend applied $coarse $vres_apply
}
set means [lmap {coarse values} $applied { measure::mean $values }]

set sfdr [spectrum::sfdr_db $bins(trimmed) $cycles]
set sfdr_aux_off [spectrum::sfdr_db $bins(aux_off) $cycles]
puts "parameters: $params_path"
puts "aux entries: $entries"
puts "fine-gain entries: $gains"
puts "largest spur bin: [spectrum::largest_spur $bins(trimmed) $cycles]"
puts [format "sndr_db = %.2f" [spectrum::sndr_db $bins(trimmed) $cycles]]
puts [format "sfdr_db = %.2f" $sfdr]
puts [format "sfdr_gain_db = %.2f" [expr {$sfdr - $sfdr_aux_off}]]
puts [format "sfdr_aux_off_db = %.2f" $sfdr_aux_off]
puts [format "sndr_aux_off_db = %.2f" [spectrum::sndr_db $bins(aux_off) $cycles]]
puts [format "sfdr_ideal_switch_db = %.2f" [spectrum::sfdr_db $bins(ideal_switch) $cycles]]
puts [format "sfdr_ideal_reservoir_db = %.2f" [spectrum::sfdr_db $bins(ideal_reservoir) $cycles]]
puts [format "model_vres_spread_mv = %.4f" [expr {1e3 * [measure::spread $means]}]]
dict for {name value} [linearity::figures $linearity] {
    if {$name ne "missing_codes"} { set value [format %.3f $value] }
    puts "$name = $value"
}

# spectra of the trimmed run and of the run with the aux dac held off, in dB of full scale
set full_scale [expr {512.0 ** 2 / 2}]
set file [open [file join $env(SIGNOFF_DIR) spectrum.txt] w]
set k 0
foreach p $bins(trimmed) q $bins(aux_off) {
    if {$k > 0} {
        puts $file [format "%.6f %.3f %.3f" [expr {double($k) / $count}] \
            [expr {10 * log10(max($p / $full_scale, 1e-30))}] [expr {10 * log10(max($q / $full_scale, 1e-30))}]]
    }
    incr k
}
close $file
