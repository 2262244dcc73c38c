# error budget of the converter from the unit counts in the cell netlists
source [file join [file dirname [info script]] netlist.tcl]

namespace eval budget {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # corner: process, temperature in C, mim capacitance per um2, parasitic scale
    variable corners {
        typ  {tt 27 1.5e-15 1.0}
        slow {ss -40 1.65e-15 1.1}
        fast {ff 85 1.35e-15 0.9}
    }
    variable vref 0.9
    variable boltzmann 1.380649e-23
    # comparator input noise at the top plate, the block's .noise estimate
    variable comparator_noise 0.30e-3
    # top-plate device load that no netlist count gives: comparator input pair
    # (about 30 fF in evaluation), switch junctions and the range switches, in farads
    variable top_devices 40e-15
    # the same for the coarse top plate: its switch and comparator input
    variable coarse_top_devices 2e-15
    variable sine_amplitude 0.9
}

# unit capacitance of a w x l cap_cmim in um at a corner's area capacitance
proc budget::mim {area_cap w l} {
    return [netlist::unit_cap $area_cap $w $l]
}

proc budget::corner_figures {name} {
    variable corners
    variable root
    variable vref
    variable boltzmann
    variable comparator_noise
    variable top_devices
    lassign [dict get $corners $name] process temp area_cap para

    # main dac side
    set dac [netlist::read [file join $root build sim cdac_side.spice]]
    set unit [budget::mim $area_cap 1.155 1.155]
    set top_units [netlist::units_on $dac top]
    set range_units [netlist::range_units $dac]
    set aux_units [netlist::aux_units $dac]
    set top_wire [expr {$para * [netlist::parasitic_on $dac top]}]
    set ct [expr {$top_units * $unit + $top_wire + $top_devices}]
    set cs [expr {$ct - $range_units * $unit}]

    # reservoir
    set reservoir [netlist::read [file join $root build xschem reservoir.spice]]
    set cr [expr {[netlist::mim_capacitance $reservoir vres $area_cap] + $para * [netlist::parasitic_on $reservoir vres]}]

    # charge equations of the coarse step with the tables cleared
    set model [dict create unit $unit ct $ct cs $cs cr $cr vref $vref aux_unit [expr {$unit * $aux_units / 127.0}]]
    set drops {}
    for {set c 0} {$c < 16} {incr c} { lappend drops [apply_drop $model $c 0] }
    set untrimmed [expr {[tcl::mathfunc::max {*}$drops] - [tcl::mathfunc::min {*}$drops]}]
    set vres [expr {$vref - [tcl::mathfunc::max {*}$drops]}]
    set aux_step [expr {[apply_drop $model 0 1] - [apply_drop $model 0 0]}]
    set aux_needed [expr {$untrimmed / $aux_step}]

    # span and lsb
    set span [expr {1024 * $unit * $vres / $cs}]
    set lsb [expr {$span / 1024}]
    set lsb_top [expr {$unit * $vres / $ct}]

    # noise and mismatch in lsb
    set kelvin [expr {$temp + 273.15}]
    set ktc [expr {sqrt(2 * $boltzmann * $kelvin / $ct) * $ct / $cs / $lsb}]
    set comparator [expr {$comparator_noise / $lsb_top}]
    set sigma_unit [expr {0.01 / 1.155}]
    set static [expr {$sigma_unit * sqrt(480.0) / 2}]
    set major [expr {$sigma_unit * sqrt(64.0)}]
    set residual [expr {0.5e-3 / sqrt(12.0) / $vres * 480 / 2}]
    set rounding 0.25
    set quantization [expr {1 / sqrt(12.0)}]
    set total [expr {sqrt($quantization**2 + $ktc**2 + $comparator**2 + $static**2 + $residual**2 + $rounding**2)}]
    set sine_rms [expr {0.9 / $lsb / sqrt(2)}]
    set sndr_sum [expr {20 * log10($sine_rms / $total)}]

    # fine-search gain and reference drift
    set gain [expr {(480.0 * $unit)**2 / (2 * $ct * $cr)}]

    # coarse thresholds against the main dac's
    set coarse [coarse_thresholds $name $area_cap $para $vres $lsb]

    set other [expr {sqrt($ktc**2 + $comparator**2 + $static**2)}]
    set sndr_charge [charge_sndr $model $lsb $other]

    return [dict create ct_ff [expr {$ct * 1e15}] cs_ff [expr {$cs * 1e15}] cr_pf [expr {$cr * 1e12}] \
        unit_ff [expr {$unit * 1e15}] span_vpp $span lsb_mv [expr {$lsb * 1e3}] lsb_top_mv [expr {$lsb_top * 1e3}] \
        ktc_lsb $ktc comparator_lsb $comparator static_lsb $static major_dnl_sigma_lsb $major \
        residual_lsb $residual rounding_lsb $rounding quantization_lsb $quantization total_lsb $total \
        sndr_sum_db $sndr_sum sndr_charge_db $sndr_charge untrimmed_mv [expr {$untrimmed * 1e3}] \
        aux_step_mv [expr {$aux_step * 1e3}] aux_needed $aux_needed aux_margin_pct [expr {100 * (127 / $aux_needed - 1)}] \
        droop_apply_mv [expr {($vref - $vres) * 1e3}] fine_gain_pct [expr {100 * $gain}] \
        coarse_error_lsb [lindex $coarse 0] coarse_outer_lsb [lindex $coarse 1]]
}

# drop of the reservoir when coarse code c and aux code a are applied together,
# by charge conservation on vres and both top plates
proc budget::apply_drop {model c aux} {
    dict with model {}
    set np [expr {32 * (15 - $c)}]
    set nn [expr {32 * $c}]
    set caux [expr {2 * $aux * $aux_unit}]
    set before [expr {$cr * $vref}]
    # each top moves by n*unit*v/ct when its n units rise to v
    set gp [expr {$np * $unit * (1 - $np * $unit / $ct)}]
    set gn [expr {$nn * $unit * (1 - $nn * $unit / $ct)}]
    set v [expr {$before / ($cr + $gp + $gn + $caux)}]
    return [expr {$vref - $v}]
}

# coarse thresholds from the coarse quantizer's netlist; worst error and the outer one in lsb
proc budget::coarse_thresholds {name area_cap para vres lsb} {
    variable root
    variable vref
    variable coarse_top_devices
    set coarse [netlist::read [file join $root build xschem coarse_quantizer.spice]]
    lassign [netlist::coarse_side $coarse $area_cap $para $coarse_top_devices] weight_cap sampled
    set worst 0.0
    set outer 0.0
    for {set k 1} {$k <= 7} {incr k} {
        set threshold [expr {$k * $weight_cap * $vref / $sampled}]
        set error [expr {($threshold - 64 * $k * $lsb) / $lsb}]
        if {abs($error) > abs($worst)} { set worst $error }
        if {$k == 7} { set outer $error }
    }
    return [list $worst $outer]
}

# sndr of a near-nyquist sine through the sequential charge equations of the fine
# search, with the tables set from the same equations and other noise of sigma lsb
proc budget::charge_sndr {model lsb sigma} {
    dict with model {}
    expr {srand(7)}

    # aux and gain tables
    set drops {}
    for {set c 0} {$c < 16} {incr c} { lappend drops [apply_drop $model $c 0] }
    set top [tcl::mathfunc::max {*}$drops]
    set step [expr {[apply_drop $model 0 1] - [apply_drop $model 0 0]}]
    set aux {}
    set gains {}
    set c 0
    foreach drop $drops {
        lappend aux [expr {int(round(($top - $drop) / $step))}]
        set d [expr {32.0 * (2 * $c - 15)}]
        lappend gains [expr {int(round(256 * ($d * $unit)**2 / (2 * $ct * $cr)))}]
        incr c
    }

    set count 4096
    set codes {}
    for {set n 0} {$n < $count} {incr n} {
        set x [expr {0.9 * sin(2 * acos(-1) * 2007.0 * $n / $count)}]
        set noisy [expr {$x + $sigma * $lsb * [gauss]}]
        lappend codes [convert $model $noisy $aux $gains]
    }
    return [sine_sndr $codes 2007.0 $count]
}

proc budget::gauss {} {
    return [expr {sqrt(-2 * log(1 - rand())) * cos(2 * acos(-1) * rand())}]
}

# one conversion of a differential input in volts; tops are tracked as charges
proc budget::convert {model x aux gains} {
    dict with model {}
    # sampled terms of each top plate (range capacitors released)
    set a_p [expr {$x / 2 * $cs / $ct}]
    set a_n [expr {-$x / 2 * $cs / $ct}]
    set v $vref
    set n_p 0.0
    set n_n 0.0
    set caux 0.0

    # coarse code from ideal thresholds
    set c [expr {max(0, min(15, int(floor(($x / ($unit * $vref / $cs * 64)) + 8))))}]

    # apply: segments and aux in one step
    lassign [switch_units $model $a_p $a_n $n_p $n_n $caux $v [expr {32.0 * (15 - $c)}] [expr {32.0 * $c}] [expr {2 * [lindex $aux $c] * $aux_unit}]] n_p n_n caux v

    # fine search
    set decisions {}
    foreach w {32 16 8 4 4 2 1} {
        set diff [expr {($a_p - $a_n) + $unit / $ct * ($n_p - $n_n) * $v}]
        set d [expr {$diff > 0 ? 1 : 0}]
        lappend decisions $d
        if {$d} {
            lassign [switch_units $model $a_p $a_n $n_p $n_n $caux $v 0 $w 0] n_p n_n caux v
        } else {
            lassign [switch_units $model $a_p $a_n $n_p $n_n $caux $v $w 0 0] n_p n_n caux v
        }
    }
    set diff [expr {($a_p - $a_n) + $unit / $ct * ($n_p - $n_n) * $v}]
    set last [expr {$diff > 0 ? 1 : 0}]

    # output assembly of the logic
    set f2 0
    foreach d $decisions w {32 16 8 4 4 2 1} { incr f2 [expr {(2 * $d - 1) * 2 * $w}] }
    incr f2 [expr {2 * $last - 1}]
    set e [lindex $gains $c]
    set total [expr {(128 * $c + 63 + $f2) * 256 + $f2 * $e}]
    return [expr {max(0, min(1023, ($total + 256) >> 9))}]
}

# raise units on each side and connect aux capacitance; charge on vres is conserved
proc budget::switch_units {model a_p a_n n_p n_n caux v up_p up_n add_aux} {
    dict with model {}
    set t_p [expr {$a_p + $unit / $ct * $n_p * $v}]
    set t_n [expr {$a_n + $unit / $ct * $n_n * $v}]
    set charge [expr {$cr * $v + $unit * $n_p * ($v - $t_p) + $unit * $n_n * ($v - $t_n) + $caux * $v \
        - $unit * $up_p * $t_p - $unit * $up_n * $t_n}]
    set n_p [expr {$n_p + $up_p}]
    set n_n [expr {$n_n + $up_n}]
    set caux [expr {$caux + $add_aux}]
    # charge = cr v + sum unit n (v - a - unit n v / ct) + caux v, linear in v
    set slope [expr {$cr + $caux + $unit * $n_p * (1 - $unit * $n_p / $ct) + $unit * $n_n * (1 - $unit * $n_n / $ct)}]
    set v [expr {($charge + $unit * $n_p * $a_p + $unit * $n_n * $a_n) / $slope}]
    return [list $n_p $n_n $caux $v]
}

# sndr by a least-squares sine fit at the known frequency
proc budget::sine_sndr {codes cycles count} {
    set rows {}
    for {set n 0} {$n < $count} {incr n} {
        set phase [expr {2 * acos(-1) * $cycles * $n / $count}]
        lappend rows [list [expr {sin($phase)}] [expr {cos($phase)}] [lindex $codes $n]]
    }
    # coherent sampling makes sin and cos orthogonal over the record
    set a 0.0; set b 0.0; set mean 0.0
    foreach row $rows {
        lassign $row s c y
        set a [expr {$a + $s * $y}]
        set b [expr {$b + $c * $y}]
        set mean [expr {$mean + $y}]
    }
    set a [expr {2 * $a / $count}]
    set b [expr {2 * $b / $count}]
    set mean [expr {$mean / $count}]
    set error 0.0
    foreach row $rows {
        lassign $row s c y
        set error [expr {$error + ($y - $mean - $a * $s - $b * $c) ** 2}]
    }
    set signal [expr {($a * $a + $b * $b) / 2}]
    return [expr {10 * log10($signal / ($error / $count))}]
}

if {[info exists argv0] && [file tail $argv0] eq "budget.tcl"} {
    set rows {
        ct_ff "top-plate capacitance C_T, fF" cs_ff "sampled capacitance C_s, fF" cr_pf "reservoir, pF"
        unit_ff "unit capacitor, fF" span_vpp "span, Vpp differential" lsb_mv "LSB at the input, mV"
        lsb_top_mv "LSB at the top plate, mV" quantization_lsb "quantization, LSB rms" ktc_lsb "kT/C at the input, LSB rms"
        comparator_lsb "comparator noise through C_T/C_s, LSB rms" static_lsb "capacitor mismatch, LSB rms"
        major_dnl_sigma_lsb "major-transition DNL sigma, LSB" residual_lsb "reservoir residual after trim, LSB rms"
        rounding_lsb "fine-gain correction and rounding, LSB rms" total_lsb "total, LSB rms"
        sndr_sum_db "SNDR, root sum of squares, dB" sndr_charge_db "SNDR, charge equations of the fine search, dB"
        untrimmed_mv "untrimmed reservoir spread, mV" aux_step_mv "aux step, mV" aux_needed "aux steps needed"
        aux_margin_pct "aux range margin, %" droop_apply_mv "reservoir droop after apply, mV"
        fine_gain_pct "fine-search gain at the end codes, %" coarse_error_lsb "worst coarse-to-main threshold error, LSB"
        coarse_outer_lsb "outer coarse threshold error, LSB"
    }
    set figures [dict create]
    foreach corner {typ slow fast} { dict set figures $corner [budget::corner_figures $corner] }
    puts [format "%-48s %10s %10s %10s" item typ slow fast]
    foreach {key label} $rows {
        set line [format "%-48s" $label]
        foreach corner {typ slow fast} { append line [format " %10.3f" [dict get $figures $corner $key]] }
        puts $line
    }
    puts "comparator noise is the block's .noise estimate of [expr {$budget::comparator_noise * 1e3}] mV rms at the top plate"
    puts "top-plate device load is an estimate of [expr {$budget::top_devices * 1e15}] fF"
}
