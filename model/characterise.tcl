# block characterisation at one corner for the model's parameter file
# usage: characterise.tcl CORNER OUTDIR [HEADER NETLIST]; without the last two it takes
# $SIGNOFF_HEADER and $SIGNOFF_NETLIST
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools netlist.tcl]
source [file join $root tools converter_deck.tcl]
source [file join $root model blocks.tcl]
source [file join $root model params.tcl]

namespace eval characterise {
    variable slots 2
    # aux bits are measured on top of this coarse code
    variable aux_code 7
    variable unit_size 1.155e-6
    # top-plate common mode of the fine search, where the top plate's load is taken
    variable top_common_mode 0.89
    # the reservoir's fall below vref in the fine search, where the drivers' charge is taken,
    # and at its last decisions, where the loaded threshold is taken
    variable fine_search_drop 0.055
    variable last_decision_drop 0.058
}

# ngspice runs, at most $slots at once; each leaves its log and its cpu seconds
proc characterise::run_all {runs} {
    variable slots
    variable pending $runs
    variable active 0
    variable failures {}
    variable finished 0
    while {[llength $pending] || $active} {
        while {$active < $slots && [llength $pending]} {
            set dir [lindex $pending 0]
            set pending [lrange $pending 1 end]
            set command "cd '$dir' && TIMEFORMAT='%U %S'; { time ngspice -b run.sp > run.log 2>&1 ; } 2> cpu.txt"
            set channel [open |[list bash -c $command] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list characterise::ended $channel $dir]
            incr active
        }
        vwait characterise::finished
    }
    return $failures
}

proc characterise::ended {channel dir} {
    variable active
    variable failures
    variable finished
    read $channel
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} { lappend failures "$dir: ngspice failed: $message" }
    incr active -1
    incr finished
}

# a finished run's log, which must hold no error of ngspice
proc characterise::log {dir} {
    set path [file join $dir run.log]
    if {![file exists $path]} { error "no log in $dir" }
    set text [blocks::read_text $path]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|failed!|timestep too small|simulation interrupted|aborted} $line]} {
            error "ngspice in $dir: [string trim $line]"
        }
    }
    return $text
}

proc characterise::cpu_seconds {dir} {
    set fields [regexp -all -inline {\S+} [blocks::read_text [file join $dir cpu.txt]]]
    if {[llength $fields] != 2} { error "no cpu time in $dir" }
    return [expr {[lindex $fields 0] + [lindex $fields 1]}]
}

proc characterise::write_file {path text} {
    set file [open $path w]
    puts $file $text
    close $file
}

# every cap_cmim geometry of the cells, as w and l in metres
proc characterise::geometries {cells} {
    set result {}
    foreach elements $cells {
        foreach element [netlist::mims $elements] {
            set geometry [list [netlist::parameter $element w] [netlist::parameter $element l]]
            if {[lsearch -exact $result $geometry] < 0} { lappend result $geometry }
        }
    }
    return $result
}

# capacitance of the cap_cmim elements that join net a to net b, from the measured geometries
proc characterise::mim_between {elements a b geometries measured} {
    set sum 0.0
    set count 0
    foreach element [netlist::mims $elements] {
        if {[lsort [lrange $element 1 2]] ne [lsort [list $a $b]]} continue
        set geometry [list [netlist::parameter $element w] [netlist::parameter $element l]]
        set k [lsearch -exact $geometries $geometry]
        set sum [expr {$sum + [dict get $measured mim$k]}]
        incr count
    }
    return [list $count $sum]
}

# plain capacitors of an extracted netlist between net a and net b; a schematic netlist has none
proc characterise::coupling_between {elements a b} {
    set sum 0.0
    foreach element $elements {
        if {![string match {[cC]*} $element] || [lsort [lrange $element 1 2]] ne [lsort [list $a $b]]} continue
        set sum [expr {$sum + [netlist::value [lindex $element 3]]}]
    }
    return $sum
}

# charge each fine bit's driver takes from vres beyond its capacitor's, with the side's segments
# low and raised, less the leakage of the quiet window. That window must stay below a twentieth
# of the smallest raise, or the run did not settle.
proc characterise::driver_charges {drivers fine_caps} {
    set result [dict create]
    foreach segments {low raised} suffix {"" raised_} {
        set quiet [lindex [dict get $drivers $segments quiet] 0]
        set smallest Inf
        for {set b 0} {$b < 7} {incr b} {
            lassign [dict get $drivers $segments $b] charge level
            if {$charge <= 0} { error "vres delivered [format %.3g $charge] C over the raise of fine bit $b with the segments $segments" }
            set smallest [expr {min($smallest, $charge)}]
            dict set result driver_q_$suffix$b [expr {$charge - $quiet - [lindex $fine_caps $b] * $level}]
        }
        if {abs($quiet) > 0.05 * $smallest} { error "vres delivered [format %.3g $quiet] C without a raise with the segments $segments" }
    }
    return $result
}

# drops of one run by parameter name: the cleared drop of each code, the extra drop of each
# aux bit over the run's own cleared frame of the same code, and the drop of each fine bit
# raised on both sides after apply
proc characterise::drops {frames rows} {
    set result [dict create]
    set cleared [dict create]
    foreach row $rows frame $frames {
        lassign $frame code entry fine
        set drop [lindex $row 2]
        if {$fine ne ""} {
            if {$entry != 0} { error "fine bit $fine is raised in a frame with aux entry $entry" }
            dict set result drop_fine_v_$fine [lindex $row 3]
        }
        if {$entry == 0} {
            dict set cleared $code $drop
            dict set result drop_cleared_v_$code $drop
        } elseif {![dict exists $cleared $code]} {
            error "aux entry $entry of code $code comes before the code's cleared frame"
        } elseif {$entry & ($entry - 1)} {
            error "aux entry $entry sets more than one bit"
        } else {
            set bit [expr {int(round(log($entry) / log(2)))}]
            dict set result drop_aux_v_$bit [expr {$drop - [dict get $cleared $code]}]
        }
    }
    return $result
}

# the drops of codes 0 to 7 with codes 15 to 8 as their mirror images, because the sides are one
# cell with mirrored codes and mirrored inputs. The 16 codes of commit e7898d2 gave mirror pairs
# within 2.6 uV at every corner. Every code, aux bit and fine bit must be there.
proc characterise::mirrored {drops} {
    for {set c 0} {$c < 8} {incr c} {
        if {![dict exists $drops drop_cleared_v_$c]} { error "the drops runs give no code $c" }
        dict set drops drop_cleared_v_[expr {15 - $c}] [dict get $drops drop_cleared_v_$c]
    }
    foreach name {aux fine} {
        for {set b 0} {$b < 7} {incr b} {
            if {![dict exists $drops drop_${name}_v_$b]} { error "the drops runs give no $name bit $b" }
        }
    }
    return $drops
}

# what one corner's characterisation simulates: the cells, their capacitor geometries
# and the frames of the two drops runs
proc characterise::plan {header netlist} {
    variable aux_code
    variable unit_size
    global root
    foreach path [list $header $netlist] {
        if {![file readable $path]} { error "cannot read $path" }
    }
    set plan [dict create header [file normalize $header] netlist [file normalize $netlist]]
    dict set plan setting [params::corner [blocks::read_text $header]]
    foreach cell {cdac_side reservoir coarse_quantizer} { dict set plan $cell [netlist::read_cell $netlist $cell] }
    set geometries [geometries [list [dict get $plan cdac_side] [dict get $plan reservoir]]]
    if {[lsearch -exact $geometries [list $unit_size $unit_size]] < 0} { error "the side has no [expr {$unit_size * 1e6}] um cap_cmim unit" }
    dict set plan geometries $geometries
    dict set plan frames_low [list {7 0} {0 0 0} {1 0 1} {2 0 2} {3 0 3} [list $aux_code 0] \
        [list $aux_code 1] [list $aux_code 2] [list $aux_code 4]]
    dict set plan frames_high [list {7 0} {4 0 4} {5 0 5} {6 0 6} [list $aux_code 0] \
        [list $aux_code 8] [list $aux_code 16] [list $aux_code 32] [list $aux_code 64]]
    set deck [blocks::read_text [file join $root benches blocks coarse_thresholds.sp]]
    if {![regexp -line {^let lsb = (\S+)$} $deck -> lsb]} { error "coarse_thresholds.sp sets no lsb" }
    dict set plan coarse_deck $deck
    dict set plan lsb [netlist::value $lsb]
    return $plan
}

# the coarse bench with the options of signoff/adc.toml after the header: a hand-run header
# carries none, and without them the thresholds came out up to 0.16 lsb from the sign-off run's.
# The latch is read 2.3 ns after the clock edge instead of 1.2 ns, because sar_ctrl takes the
# decision on the next rising clock edge and the slow corner's latch needs about 1.6 ns. The
# decision is the latch's once its nodes are a quarter of the supply apart, because at the
# slow corner neither the output stage nor a half-supply split had come by 2.3 ns for probes
# within about 1 lsb of a threshold. Probes keep 1 lsb from the expected flip and the
# bracket closes below 2 lsb, which the 32r step covers many times over. The first pair
# lies 5 mV either side instead of 10 mV, because the flip then mostly lies inside it: at
# typ the 15 thresholds took 53 probe runs against 60 with 10 mV. A probe whose latch has not
# reached a quarter of the supply by the read is taken by the sign of its split, with the read
# time as its split time, so that it places the flip next to itself: at the slow corner of commit
# c5a1601 the fifth probe of k0 had split by only 0.10 V, and the bench stopped there.
proc characterise::coarse_deck {text header netlist} {
    set text [blocks::with_includes $text $header $netlist]
    if {![regsub -line "^\\.include [string map {. \\.} $header]\$" $text "&\n.options method=gear reltol=1e-4" text]} {
        error "the coarse bench includes no header"
    }
    if {![regsub -line {^  let tread = tclk \+ 1\.2n$} $text {  let tread = tclk + 2.3n} text]} {
        error "the coarse bench reads its latch at no known time"
    }
    if {![regsub -line {^    let high = out gt half$} $text {    let high = lat lt 0} text]} {
        error "the coarse bench takes its decision from no known node"
    }
    if {![regsub -line {^let half = supply / 2$} $text {let half = supply / 4} text]} {
        error "the coarse bench sets no decided level"
    }
    foreach {sign indent} {- {  } + {      }} {
        if {![regsub -line "^${indent}let vtest = centre \\$sign 10m\$" $text "${indent}let vtest = centre $sign 5m" text]} {
            error "the coarse bench places no first probe at centre $sign 10 mV"
        }
    }
    set guarded {    let latmax = 0
    meas tran latmax max latsize from=$\&tclk to=$\&tread
    let split = tread - tclk
    if latmax ge half
  &
    end}
    if {![regsub -line {^    meas tran split when latsize=\$&half td=\$&tclk cross=1$} $text $guarded text]} {
        error "the coarse bench times no split of its latch"
    }
    if {![regsub -line {^    if \(status eq 0\) & \(\(abs\(lat\) lt half\) \| } $text {    if (status eq 0) \& ((abs(lat) lt 10m) | } text]} {
        error "the coarse bench checks no undecided latch"
    }
    foreach {name value} {resolution 2 margin 1} {
        if {![regsub -line "^let $name = \\S+ \\* lsb\$" $text "let $name = $value * lsb" text]} {
            error "the coarse bench sets no $name"
        }
    }
    return $text
}

# one folder a run, each with its deck and ngspice set-up
proc characterise::prepare {plan work} {
    variable top_common_mode
    variable fine_search_drop
    variable last_decision_drop
    global root
    dict with plan {}
    file delete -force $work
    set level [expr {[dict get $setting vref] - $fine_search_drop}]
    set decks [dict create \
        coarse [coarse_deck $coarse_deck $header $netlist] \
        comparator {} \
        drops_low [blocks::drops_deck $header $netlist $root $frames_low] \
        drops_high [blocks::drops_deck $header $netlist $root $frames_high] \
        switch [blocks::with_range_reads [blocks::with_includes [blocks::read_text [file join $root model decks switch_tracking.sp]] $header $netlist] \
            [netlist::range_bottoms $cdac_side]] \
        capacitance [blocks::capacitance_deck $header $netlist $root $geometries $top_common_mode] \
        drivers [blocks::drivers_deck $header $netlist $top_common_mode $level]]
    set dirs {}
    dict for {name text} $decks {
        set dir [file join $work $name]
        file mkdir $dir
        deck::write_spiceinit $dir
        if {$name eq "comparator"} {
            blocks::comparator_files $header $netlist $root $dir [expr {[dict get $setting vref] - $last_decision_drop}]
        } else {
            write_file [file join $dir run.sp] $text
        }
        lappend dirs $dir
    }
    return $dirs
}

proc characterise::main {corner outdir header netlist} {
    set plan [plan $header $netlist]
    set work [file join $outdir runs]
    set dirs [prepare $plan $work]
    set failures [run_all $dirs]
    if {[llength $failures]} { error [join $failures \n] }
    set cpu 0.0
    foreach dir $dirs { set cpu [expr {$cpu + [cpu_seconds $dir]}] }
    lassign [collect $plan $work] values comments
    lappend comments [format "ngspice cpu time %.1f s in %d runs" $cpu [llength $dirs]]
    file mkdir $outdir
    params::write [file join $outdir params.txt] $values [linsert $comments 0 "block characterisation at corner $corner, SI units, from ngspice runs on the cells' netlists"]
    return [list $values $cpu]
}

# parameters and their comment lines from the finished runs
proc characterise::collect {plan work} {
    variable aux_code
    variable top_common_mode
    dict with plan {}
    set side $cdac_side

    # capacitances
    set measured [params::capacitances [log [file join $work capacitance]]]
    set unit [dict get $measured mim[lsearch -exact $geometries [list $characterise::unit_size $characterise::unit_size]]]
    set wire_scale [expr {[dict get $measured wire] / 1e-15}]
    set values [dict create vref [dict get $setting vref] vdd [dict get $setting vdd] temperature [dict get $setting temperature] unit_f $unit]
    set units_on_top 0
    set top_units 0.0
    # an extracted side's coupling between the top plate and a bottom plate moves with that
    # plate, so it counts in its weight
    for {set i 0} {$i < 15} {incr i} {
        lassign [mim_between $side top "bs\[$i\]" $geometries $measured] count cap
        if {$count != 32} { error "segment $i has $count units, 32 expected" }
        set cap [expr {$cap + [coupling_between $side top "bs\[$i\]"]}]
        dict set values segment_f_$i $cap
        incr units_on_top $count
        set top_units [expr {$top_units + $cap}]
    }
    for {set b 0} {$b < 7} {incr b} {
        lassign [mim_between $side top "bf\[$b\]" $geometries $measured] count cap
        if {$count == 0} { error "fine capacitor $b has no units" }
        set cap [expr {$cap + [coupling_between $side top "bf\[$b\]"]}]
        dict set values fine_f_$b $cap
        incr units_on_top $count
        set top_units [expr {$top_units + $cap}]
    }
    lassign [mim_between $side top vss $geometries $measured] count cap
    dict set values dummy_f $cap
    incr units_on_top $count
    set top_units [expr {$top_units + $cap}]
    if {$units_on_top != [netlist::units_on $side top]} { error "the side has [netlist::units_on $side top] units on its top plate, $units_on_top of them classified" }
    dict set values top_parasitic_f [expr {[dict get $measured top] - $top_units}]
    if {[dict get $values top_parasitic_f] <= 0} { error "the top plate measures less than its units" }
    set range_bottoms [netlist::range_bottoms $side]
    if {[llength $range_bottoms] == 0} { error "the side has no bottom plates on an input switch" }
    set range_units 0
    set range_weights [dict create]
    dict set values range_f 0.0
    foreach bottom $range_bottoms {
        lassign [mim_between $side top $bottom $geometries $measured] count cap
        if {$count == 0} { error "the input switch on $bottom has no capacitor" }
        set cap [expr {$cap + [coupling_between $side top $bottom]}]
        incr range_units $count
        dict set range_weights $bottom $count
        dict set values range_f [expr {[dict get $values range_f] + $cap}]
    }
    for {set b 0} {$b < 7} {incr b} {
        lassign [mim_between $side vss "ba\[$b\]" $geometries $measured] count cap
        if {$count == 0} { error "aux bit $b has no units" }
        dict set values aux_f_$b [expr {$cap + $wire_scale * [netlist::parasitic_on $side "ba\[$b\]"]}]
    }
    lassign [mim_between $reservoir vres vss $geometries $measured] count bank
    if {$count == 0} { error "the reservoir has no capacitors on vres" }
    set wires [expr {[netlist::parasitic_on $reservoir vres] + 2 * [netlist::parasitic_on $side vres] + [netlist::parasitic_on $coarse_quantizer vres]}]
    dict set values reservoir_f [expr {$bank + $wire_scale * $wires}]

    # reservoir drops; the first frame of each run warms up
    set measured [dict create]
    foreach run {drops_low drops_high} frames [list [lrange $frames_low 1 end] [lrange $frames_high 1 end]] {
        dict for {key drop} [drops $frames [params::frames [log [file join $work $run]] [llength $frames]]] {
            if {![dict exists $measured $key]} { dict set measured $key $drop }
        }
    }
    set values [dict merge $values [mirrored $measured]]

    # fine drivers
    set fine_caps [lmap b {0 1 2 3 4 5 6} { dict get $values fine_f_$b }]
    set values [dict merge $values [driver_charges [params::drivers [log [file join $work drivers]]] $fine_caps]]

    # comparator
    set comparator [params::comparator [log [file join $work comparator]]]
    dict set values comparator_noise_v [dict get $comparator noise]
    dict set values comparator_offset_v [dict get $comparator offset]
    dict set values comparator_delay_s [dict get $comparator delay]
    dict set values comparator_threshold_v [dict get $comparator threshold]

    # coarse thresholds
    set k 0
    foreach threshold [params::coarse_thresholds [log [file join $work coarse]] $lsb] {
        dict set values coarse_threshold_v_$k $threshold
        incr k
    }

    # switch tracking
    set samples [params::rows [log [file join $work switch]] sample]
    set coefficients [params::tracking $samples]
    foreach k {0 1 2 3} a [lrange $coefficients 0 3] { dict set values switch_a$k $a }
    set range_rows [params::range_samples [log [file join $work switch]] $samples $range_weights [dict get $setting vcm]]
    set range_fit [params::tracking $range_rows]
    foreach k {0 1 2 3} a [lrange $range_fit 0 3] { dict set values range_a$k $a }

    set comments [list \
        "comparator_noise_v is a .noise estimate: white input density of the pair over its integration time, worse of 0.86 and 0.92 V common mode" \
        "comparator_offset_v is the comparator alone on 1.25 pF top-plate capacitors at 0.89 V" \
        [format "comparator_threshold_v is the threshold on the converter's top plates at coarse code 0 at 0.89 V with vres at %.3f V; code 15 gives the mirror value, so the threshold follows the coarse imbalance" \
            [expr {[dict get $setting vref] - $characterise::last_decision_drop}]] \
        "comparator_delay_s is the worst clock-to-output time for 0.15 mV on 1.25 pF top-plate capacitors at 0.86 and 0.92 V" \
        "thresholds and offsets are top_p less top_n where the decision flips"]
    foreach search [dict get $comparator searches] {
        lassign $search cm low_code high_code offset
        lappend comments [format "comparator at %.2f V: threshold %.4g V at code 0 and %.4g V at code 15, offset %.4g V alone" $cm $low_code $high_code $offset]
    }
    lappend comments "drops are the reservoir's fall from 4.5 ns after the sample edge to the end of apply, aux bits on coarse code $aux_code, codes 8 to 15 mirrored from 7 to 0"
    lappend comments "drop_fine_v_b is the reservoir's fall over 4.8 ns when fine bit b rises on both sides 10 ns after apply, on coarse code b"
    lappend comments [format "driver_q_b and driver_q_raised_b are the charge vres at %.3f V gives one side's raise of fine bit b beyond fine_f_b times that voltage, with the side's segments low and on vres, top plate held at %.2f V" \
        [expr {[dict get $setting vref] - $characterise::fine_search_drop}] $top_common_mode]
    lappend comments "range_f is the capacitance of the $range_units units whose bottom plates sample the input ([join $range_bottoms {, }])"
    lappend comments "reservoir_f is the MIM bank with every wire load on vres; aux_f_* are one side's units with the bit line's wire load"
    lappend comments "top_parasitic_f is the ac top-plate capacitance in hold at $top_common_mode V less its $units_on_top units"
    lappend comments [format "range_a* fit the range bottom plates' held mean less vcm against the side's input less vcm, %d samples of both sides beside a delay of %.1f ps, %.1f uV rms left over" \
        [llength $range_rows] [expr {1e12 * [lindex $range_fit 4]}] [expr {1e6 * [params::tracking_residual $range_rows $range_fit]}]]
    lappend comments [format "switch_a* fit %d held samples beside a delay of %.1f ps on the input's slope (negative when the sample follows the middle of the track edge), %.1f uV rms left over" \
        [llength $samples] [expr {1e12 * [lindex $coefficients 4]}] [expr {1e6 * [params::tracking_residual $samples $coefficients]}]]
    return [list $values $comments]
}

if {[info exists argv0] && [file tail $argv0] eq "characterise.tcl"} {
    if {[llength $argv] == 2} {
        foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
            if {![info exists env($name)]} { puts stderr "$name is not set; give the header and netlist as arguments"; exit 2 }
        }
        lassign $argv corner outdir
        set header $env(SIGNOFF_HEADER)
        set netlist $env(SIGNOFF_NETLIST)
    } elseif {[llength $argv] == 4} {
        lassign $argv corner outdir header netlist
    } else {
        puts stderr "usage: characterise.tcl CORNER OUTDIR \[HEADER NETLIST\]"
        exit 2
    }
    if {[catch {characterise::main $corner $outdir $header $netlist} result]} {
        puts stderr "characterisation failed: $result"
        exit 1
    }
    lassign $result values cpu
    foreach key $params::keys { puts [format "%s = %.9g" $key [dict get $values $key]] }
    puts [format "characterise_cpu_s = %.1f" $cpu]
}
