# readers of the characterisation runs and the parameter file of the model
source [file join [file dirname [info script]] .. tools trim_table.tcl]

namespace eval params {
    # every key of the parameter file, in the order written
    variable keys {}
    apply {{} {
        variable keys
        lappend keys vref vdd temperature unit_f
        for {set i 0} {$i < 15} {incr i} { lappend keys segment_f_$i }
        for {set b 0} {$b < 7} {incr b} { lappend keys fine_f_$b }
        lappend keys dummy_f top_parasitic_f range_f
        for {set b 0} {$b < 7} {incr b} { lappend keys aux_f_$b }
        lappend keys reservoir_f
        for {set c 0} {$c < 16} {incr c} { lappend keys drop_cleared_v_$c }
        for {set b 0} {$b < 7} {incr b} { lappend keys drop_aux_v_$b }
        for {set b 0} {$b < 7} {incr b} { lappend keys drop_fine_v_$b }
        for {set b 0} {$b < 7} {incr b} { lappend keys driver_q_$b }
        for {set b 0} {$b < 7} {incr b} { lappend keys driver_q_raised_$b }
        lappend keys comparator_noise_v comparator_offset_v comparator_threshold_v comparator_delay_s
        for {set i 0} {$i < 15} {incr i} { lappend keys coarse_threshold_v_$i }
        lappend keys switch_a0 switch_a1 switch_a2 switch_a3 range_a0 range_a1 range_a2 range_a3
    } ::params}
}

# rows of a run's log that start with word, each split into its fields after the word
proc params::rows {text word} {
    set result {}
    foreach line [split $text \n] {
        if {[lindex [split [string trim $line]] 0] eq $word} {
            lappend result [lrange [regexp -all -inline {\S+} $line] 1 end]
        }
    }
    return $result
}

# a number as ngspice prints it; anything else is an error
proc params::number {text what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} { error "$what is not a number: '$text'" }
    return [expr {double($text)}]
}

# corner values from a header: the last .temp and every numeric .param
proc params::corner {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.temp\s+(\S+)\s*$} $line -> temp]} {
            dict set values temperature [number $temp "the header's .temp"]
        } elseif {[regexp -nocase {^\s*\.param\s+(.*)$} $line -> assignments]} {
            foreach {-> name value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $assignments] {
                if {[string is double -strict $value]} { dict set values [string tolower $name] [expr {double($value)}] }
            }
        }
    }
    foreach name {temperature vdd vref vcm} {
        if {![dict exists $values $name]} { error "the header sets no $name" }
    }
    return $values
}

# capacitance lines of the ac run by name
proc params::capacitances {text} {
    set result [dict create]
    foreach row [rows $text capacitance] {
        if {[llength $row] != 2} { error "garbled capacitance line: '$row'" }
        lassign $row name value
        set value [number $value "capacitance $name"]
        if {$value <= 0} { error "capacitance $name is $value" }
        dict set result $name $value
    }
    return $result
}

# frame lines of a drops run: frame index, reservoir at the sample, drop after apply and
# drop over the fine bits' raise
proc params::frames {text count} {
    set result {}
    foreach row [rows $text frame] {
        if {[llength $row] != 4} { error "garbled frame line: '$row'" }
        lassign $row k start drop fine
        lappend result [list [number $k "frame index"] [number $start "reservoir at frame $k"] [number $drop "drop of frame $k"] \
            [number $fine "fine drop of frame $k"]]
    }
    if {[llength $result] != $count} { error "drops run has [llength $result] frames, $count expected" }
    set k 1
    foreach row $result {
        if {[lindex $row 0] != $k} { error "drops run lists frame [lindex $row 0] where $k was expected" }
        incr k
    }
    return $result
}

# driver lines of the drivers run: the charge vres delivered over each fine bit's raise and over
# the quiet window before them, with the level of vres, once with the segments low and once raised
proc params::drivers {text} {
    set result [dict create]
    foreach row [rows $text driver] {
        if {[llength $row] != 4} { error "garbled driver line: '$row'" }
        lassign $row segments name charge level
        if {$segments ni {low raised}} { error "driver line with segments '$segments'" }
        if {$name ne "quiet" && $name ni {0 1 2 3 4 5 6}} { error "driver line for unknown bit '$name'" }
        if {[dict exists $result $segments $name]} { error "driver $name twice with the segments $segments" }
        dict set result $segments $name [list [number $charge "charge of driver $name"] [number $level "vres at driver $name"]]
    }
    foreach segments {low raised} {
        foreach name {quiet 0 1 2 3 4 5 6} {
            if {![dict exists $result $segments $name]} { error "the drivers run gives no driver $name with the segments $segments" }
        }
    }
    return $result
}

# largest of a list; used where the worse of two ends is reported
proc params::worst {values} {
    if {[llength $values] == 0} { error "nothing to take the worst of" }
    return [tcl::mathfunc::max {*}$values]
}

# comparator noise at the top plate from the white input density and the integration
# time of the same common mode: the pair integrates for tint, so sigma^2 = S^2 / (2 tint)
proc params::comparator_noise {density tint} {
    if {$density <= 0 || $tint <= 0} { error "comparator noise needs a positive density and integration time, got $density and $tint" }
    return [expr {$density / sqrt(2 * $tint)}]
}

# comparator figures: noise at the worse common mode, decision time at the worse cycle,
# offset and the loaded threshold at coarse code 0 from the one search
proc params::comparator {text} {
    set densities [dict create]
    foreach row [rows $text noise_density] {
        lassign $row end value
        dict set densities $end [number $value "noise density at $end"]
    }
    set tints [dict create]
    foreach row [rows $text integration] {
        lassign $row end value
        dict set tints $end [number $value "integration time at $end"]
    }
    set noises {}
    foreach end {l h} {
        if {![dict exists $densities $end] || ![dict exists $tints $end]} { error "comparator run lacks the noise of common mode $end" }
        lappend noises [comparator_noise [dict get $densities $end] [dict get $tints $end]]
    }

    set delays {}
    foreach row [rows $text decision] {
        if {[llength $row] != 4} { error "garbled decision line: '$row'" }
        lassign $row end k delay right
        if {[number $right "decision sign"] != 1} { error "comparator decided cycle $k at common mode $end the wrong way" }
        lappend delays [number $delay "decision time"]
    }
    if {[llength $delays] != 10} { error "comparator run has [llength $delays] decisions, 10 expected" }

    set thresholds {}
    set offsets {}
    set found {}
    foreach row [rows $text threshold] {
        if {[llength $row] != 5} { error "garbled threshold line: '$row'" }
        lassign $row cm bad low_code high_code offset
        if {[number $bad "threshold search"] != 0} { error "comparator decided the same way at both ends of the threshold search at $cm V" }
        lappend thresholds [number $low_code "threshold at code 0"]
        number $high_code "threshold at code 15"
        lappend offsets [number $offset "offset"]
        lappend found [list [number $cm "common mode"] $low_code $high_code $offset]
    }
    if {[llength $offsets] != 1} { error "comparator run has [llength $offsets] threshold searches, 1 expected" }
    return [dict create noise [worst $noises] noises $noises delay [worst $delays] offset [measure::mean $offsets] \
        threshold [measure::mean $thresholds] searches $found]
}

# coarse thresholds in volts at the input: the bench's error of each threshold in lsb
# against 64 lsb steps of the main dac
proc params::coarse_thresholds {text lsb} {
    foreach row [rows $text coarse_thresholds_failed] {
        if {[number [lindex $row 1] "failed thresholds"] != 0} { error "coarse bench failed [lindex $row 1] thresholds" }
    }
    set result {}
    for {set i 0} {$i < 15} {incr i} {
        set values [rows $text coarse_threshold_error_lsb_k$i]
        if {[llength $values] != 1 || [lindex $values 0 0] ne "="} { error "coarse bench gives no threshold k$i" }
        set error [number [lindex $values 0 1] "threshold k$i"]
        lappend result [expr {(64 * ($i - 7) + $error) * $lsb}]
    }
    return $result
}

# cubic through the held top plates against the input by least squares, with a delay on
# the input's slope fitted beside it; returns a0 to a3 and the delay
proc params::tracking {samples} {
    if {[llength $samples] < 8} { error "switch tracking needs 8 or more samples, got [llength $samples]" }
    set rows {}
    set held {}
    foreach sample $samples {
        if {[llength $sample] != 4} { error "garbled switch sample: '$sample'" }
        lassign $sample k x y slope
        set x [number $x "input of sample $k"]
        lappend rows [list 1.0 $x [expr {$x * $x}] [expr {$x * $x * $x}] [expr {-[number $slope "slope of sample $k"]}]]
        lappend held [number $y "held top plates of sample $k"]
    }
    return [trim::least_squares $rows $held]
}

# held range bottom plates as rows for the tracking fit, one a side and sample: the side's input
# and its slope about vcm against the units' weighted mean of the bottom plates less vcm
proc params::range_samples {text samples weights vcm} {
    set held [dict create]
    foreach row [rows $text range] {
        if {[llength $row] != 4} { error "garbled range line: '$row'" }
        lassign $row k side bottom value
        dict set held [expr {int([number $k "range sample index"])}] $side $bottom [number $value "range bottom $bottom at sample $k"]
    }
    set result {}
    foreach sample $samples {
        lassign $sample k x y slope
        set k [expr {int([number $k "sample index"])}]
        foreach side {p n} sign {1 -1} {
            set sum 0.0
            set units 0
            dict for {bottom count} $weights {
                if {![dict exists $held $k $side $bottom]} { error "no held $bottom on side $side at sample $k" }
                set sum [expr {$sum + $count * [dict get $held $k $side $bottom]}]
                incr units $count
            }
            lappend result [list $k [expr {$sign * $x / 2}] [expr {$sum / $units - $vcm}] [expr {$sign * $slope / 2}]]
        }
    }
    return $result
}

# rms of the held samples about the fitted cubic and delay
proc params::tracking_residual {samples coefficients} {
    lassign $coefficients a0 a1 a2 a3 delay
    set sum 0.0
    foreach sample $samples {
        lassign $sample k x y slope
        set fitted [expr {$a0 + $a1 * $x + $a2 * $x * $x + $a3 * $x * $x * $x - $delay * $slope}]
        set sum [expr {$sum + ($y - $fitted) ** 2}]
    }
    return [expr {sqrt($sum / [llength $samples])}]
}

# the parameter file: comments first, then every key once
proc params::write {path values comments} {
    variable keys
    set lines {}
    foreach comment $comments { lappend lines "# $comment" }
    foreach key $keys {
        if {![dict exists $values $key]} { error "no value for $key" }
        set value [dict get $values $key]
        if {![string is double -strict $value]} { error "$key is not a number: '$value'" }
        lappend lines [format "%s = %.9g" $key $value]
    }
    set file [open $path.part w]
    puts $file [join $lines \n]
    close $file
    file rename -force $path.part $path
}

# the reader's side of the contract: every key present, each once, and numbers only
proc params::read {path} {
    variable keys
    set file [open $path]
    set text [::read $file]
    close $file
    set values [dict create]
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} continue
        if {![regexp {^(\w+)\s*=\s*(\S+)$} $line -> key value]} { error "unparsed line in $path: '$line'" }
        if {[dict exists $values $key]} { error "$key twice in $path" }
        dict set values $key [number $value "$key in $path"]
    }
    foreach key $keys {
        if {![dict exists $values $key]} { error "$path has no $key" }
    }
    return $values
}
