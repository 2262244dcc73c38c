# build, tables and runs of the real-number model around sar_ctrl
source [file join [file dirname [info script]] .. tools measure.tcl]
source [file join [file dirname [info script]] .. tools once.tcl]
source [file join [file dirname [info script]] .. tools trim_table.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable keys {
        vref vdd temperature unit_f dummy_f top_parasitic_f range_f reservoir_f
        comparator_noise_v comparator_offset_v comparator_threshold_v comparator_delay_s
        switch_a0 switch_a1 switch_a2 switch_a3 range_a0 range_a1 range_a2 range_a3
    }
    foreach {name count} {segment_f 15 fine_f 7 aux_f 7 drop_cleared_v 16 drop_aux_v 7 driver_q 7 driver_q_raised 7 coarse_threshold_v 15} {
        for {set i 0} {$i < $count} {incr i} { lappend keys ${name}_$i }
    }
    # the reservoir_recharge row's bound, since the parameter file carries no recharge time constant
    variable recharge_tau 6e-9
}

# name = value lines with # comments; every key of the file's contract must be there
proc model::read_params {path} {
    variable keys
    set file [open $path]
    set text [read $file]
    close $file
    set params [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} continue
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "$path line $number is not name = number: $line"
        }
        dict set params $name $value
    }
    foreach key $keys {
        if {![dict exists $params $key]} { error "$path lacks $key" }
    }
    return $params
}

# verilated model and controller in dir, built once per bench run
# name and parameter folder of the characterisation at a corner; inside a signoff run, the
# convert and model benches at the same corner share it (tools/once.tcl)
proc model::characterisation {dir corner header netlist} {
    set name characterise-$corner-[once::content_key [list $header $netlist] *]
    set shared [once::folder $dir $name]
    return [list $name [expr {$shared eq "" ? [file join $dir characterise] : [file join $shared params]}]]
}

proc model::build {dir {top model_tb}} {
    variable root
    file mkdir $dir
    set sources [list [file join $root model $top.sv] [file join $root model adc_model.sv] [file join $root rtl sar_ctrl.sv]]
    set log [file join $dir verilator.log]

    # the benches of one signoff run share one build of the same sources
    set command {}
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set name model-$top-[once::content_key $sources]
        set shared [once::folder $::env(SIGNOFF_DIR) $name]
        if {$shared ne ""} {
            set dir [file join $shared obj]
            set command [list tclsh [file join $root tools once.tcl] $name --]
        }
    }
    if {[catch {exec {*}$command verilator --binary --timing -j 2 -Wno-fatal -Wno-lint -Wno-style -Wno-ZERODLY \
            -CFLAGS -O1 --Mdir $dir --top-module $top {*}$sources -o $top >& $log} message]} {
        error "verilator failed, see $log: $message"
    }
    return [file join $dir $top]
}

proc model::write_lines {path lines} {
    set file [open $path w]
    puts $file [join $lines \n]
    close $file
}

# host writes of both tables
proc model::table_writes {entries gains} {
    set writes {}
    set c 0
    foreach entry $entries gain $gains {
        lappend writes "$c $entry" "[expr {16 + $c}] [expr {$gain & 63}]"
        incr c
    }
    return $writes
}

# aux and fine-gain entries from a host write file (address and data a line, as the trim writes
# it); every one of the 32 addresses must be written, and a gain's data is signed 6-bit
proc model::read_host_writes {path} {
    set file [open $path]
    set text [read $file]
    close $file
    set data [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 2 || ![string is integer -strict [lindex $line 0]] || ![string is integer -strict [lindex $line 1]]} {
            error "$path line $number is not an address and data: $line"
        }
        lassign $line address value
        if {$address < 0 || $address > 31 || $value < 0 || $value > 127 || ($address > 15 && $value > 63)} {
            error "$path line $number writes $value to address $address"
        }
        dict set data $address $value
    }
    set entries {}
    set gains {}
    for {set c 0} {$c < 16} {incr c} {
        foreach address [list $c [expr {16 + $c}]] {
            if {![dict exists $data $address]} { error "$path never writes address $address" }
        }
        lappend entries [dict get $data $c]
        set gain [dict get $data [expr {16 + $c}]]
        lappend gains [expr {$gain > 31 ? $gain - 64 : $gain}]
    }
    return [list $entries $gains]
}

# conversions of levels in volts; returns records of dout, coarse code, vres after apply and at the sample
proc model::convert {binary dir name params_path levels entries gains vcm options} {
    variable recharge_tau
    set inputs [file join $dir $name.levels]
    set tables [file join $dir $name.tables]
    set codes [file join $dir $name.codes]
    write_lines $inputs [lmap level $levels { format %.12g $level }]
    write_lines $tables [table_writes $entries $gains]
    file delete $codes
    set log [file join $dir $name.log]
    if {[catch {exec $binary +params=$params_path +inputs=$inputs +tables=$tables +codes=$codes \
            +vcm=$vcm +recharge_tau=$recharge_tau {*}$options > $log 2>@1} message]} {
        set file [open $log]
        set fatal [lsearch -inline [split [read $file] \n] *Fatal*]
        close $file
        error "model run $name failed: [expr {$fatal eq "" ? $message : $fatal}]"
    }
    set file [open $codes]
    set records {}
    foreach line [split [string trim [read $file]] \n] {
        if {[llength $line] != 4 || ![string is integer -strict [lindex $line 0]]} { error "unreadable record in $codes: $line" }
        lappend records $line
    }
    close $file
    if {[llength $records] != [llength $levels]} {
        error "model run $name gave [llength $records] codes for [llength $levels] levels"
    }
    return $records
}

# aux entry of each coarse code that brings its drop nearest one common drop, chosen as the
# converter's trim chooses it (trim::common_target) from the cleared drops and aux bit 0
proc model::trim_aux {params} {
    set aux_drops {}
    for {set e 0} {$e < 128} {incr e} { lappend aux_drops [aux_drop $params $e] }
    set cleared {}
    set tables {}
    for {set c 0} {$c < 16} {incr c} {
        set drop [dict get $params drop_cleared_v_$c]
        lappend cleared $drop
        lappend tables [lmap aux $aux_drops { expr {$drop + $aux} }]
    }
    return [lindex [trim::common_target $tables [tcl::mathfunc::max {*}$cleared] [lindex $aux_drops 1]] 0]
}

# aux entries on the model's own drops: the drops of the parameter file are corrected by
# what the model gives at each bin centre with the entries so far, twice
proc model::trim_aux_model {binary dir params params_path vcm options} {
    set codes {}
    for {set c 0} {$c < 16} {incr c} { lappend codes $c }
    set levels [bin_centres $params]
    set corrected $params
    set entries [trim_aux $params]
    foreach pass {1 2} {
        set records [convert $binary $dir aux_pass_$pass $params_path $levels $entries [lrepeat 16 0] $vcm \
            [list {*}$options +noise_off]]
        foreach r $records c $codes entry $entries {
            lassign $r code coarse vres_apply vres_start
            if {$coarse != $c} { error "bin centre of code $c was decided as $coarse" }
            set predicted [expr {[dict get $corrected drop_cleared_v_$c] + [aux_drop $params $entry]}]
            dict set corrected drop_cleared_v_$c \
                [expr {[dict get $corrected drop_cleared_v_$c] + ($vres_start - $vres_apply) - $predicted}]
        }
        set entries [trim_aux $corrected]
    }
    return $entries
}

proc model::aux_drop {params entry} {
    set drop 0.0
    for {set b 0} {$b < 7} {incr b} {
        if {($entry >> $b) & 1} { set drop [expr {$drop + [dict get $params drop_aux_v_$b]}] }
    }
    return $drop
}

# least-squares slope of y against x
proc model::slope {xs ys} {
    return [lindex [measure::fit_line $xs $ys] 1]
}

# fine-gain entries from a noiseless ramp: each coarse code's codes per volt against the
# slope through the bin centres, where the fine-gain entry has no effect
proc model::trim_gain {binary dir params params_path entries vcm options} {
    set centres [bin_centres $params]
    set lsb [expr {([lindex $centres end] - [lindex $centres 0]) / 960.0}]
    set levels {}
    foreach centre $centres {
        for {set k -160} {$k <= 160} {incr k} {
            lappend levels [expr {$centre + 0.17 * $k * $lsb}]
        }
    }
    set zeros [lrepeat 16 0]
    set records [convert $binary $dir gain_ramp $params_path $levels $entries $zeros $vcm [list {*}$options +noise_off]]
    set slopes {}
    set centre_codes {}
    for {set c 0} {$c < 16} {incr c} {
        set xs {}
        set ys {}
        foreach level $levels r $records {
            lassign $r code coarse
            if {$coarse == $c && $code > 0 && $code < 1023} {
                lappend xs $level
                lappend ys $code
            }
        }
        set slope [slope $xs $ys]
        set centre [lindex $centres $c]
        set mean_x [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
        set mean_y [expr {[tcl::mathop::+ {*}$ys] / double([llength $ys])}]
        lappend slopes $slope
        lappend centre_codes [expr {$mean_y + $slope * ($centre - $mean_x)}]
    }
    set reference [slope $centres $centre_codes]
    return [lmap slope $slopes {
        expr {max(-32, min(31, int(round(256 * ($reference / $slope - 1)))))}
    }]
}

# middle of each coarse code between its thresholds, the end codes half a bin beyond the outer ones
proc model::bin_centres {params} {
    set thresholds {}
    for {set k 0} {$k < 15} {incr k} { lappend thresholds [dict get $params coarse_threshold_v_$k] }
    set centres [list [expr {1.5 * [lindex $thresholds 0] - 0.5 * [lindex $thresholds 1]}]]
    foreach low [lrange $thresholds 0 end-1] high [lrange $thresholds 1 end] {
        if {$high <= $low} { error "coarse thresholds do not rise: $low then $high" }
        lappend centres [expr {($low + $high) / 2}]
    }
    lappend centres [expr {1.5 * [lindex $thresholds end] - 0.5 * [lindex $thresholds end-1]}]
    return $centres
}

# coherent sine of amplitude volts at cycles of count samples
proc model::sine {amplitude cycles count} {
    set levels {}
    for {set n 0} {$n < $count} {incr n} {
        lappend levels [expr {$amplitude * sin(2 * acos(-1) * $cycles * $n / $count)}]
    }
    return $levels
}
