# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cdac_side.tcl

# driver sizes: device {w l} in um, as in the schematic; the contacts of a slice leave room for l up to 0.5
array set size {
    MPn  {0.15 0.5}   MNn  {0.5 0.13}
    MPp  {0.5 0.13}   MNp  {0.15 0.5}
    MPo  {5.0 0.13}   MNo  {1.0 0.13}
    MPf32 {3.0 0.13}  MNf32 {0.6 0.13}
    MPf16 {2.0 0.13}  MNf16 {0.4 0.13}
    MPf8 {1.5 0.13}   MNf8 {0.3 0.13}
    MPf  {0.5 0.13}   MNf  {0.3 0.13}
    MPa  {1.0 0.13}   MNa  {0.5 0.13}
    MPas {0.5 0.13}   MNas {0.3 0.13}
    MPs  {0.15 0.13}  MNs  {0.15 0.13}
    MPr1 {0.3 0.5}    MPr2 {0.3 0.5}
    MNr1 {0.5 0.13}   MNr2 {0.5 0.13}
    MNsw {1.0 0.13}   MNsw16 {0.5 0.13}
}
# output pair of each bottom plate, as its bit needs: MPo and MNo (segments and the range segments)
# unless listed
array set stage {bf6 f32 bf5 f16 bf4 f8 bf3 f bf2 f bf1 s bf0 s ba6 a ba5 a ba4 as ba3 as ba2 as ba1 s ba0 s}
proc stage_size {net} {
    global size stage
    set kind [expr {[info exists stage($net)] ? $stage($net) : "o"}]
    return [concat $size(MP$kind) $size(MN$kind)]
}

foreach {device wl} [array get size] {
    if {[lindex $wl 1] > 0.5} { error "$device: gate length [lindex $wl 1] does not fit the slice" }
}

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
drc off
load cdac_side -silent
box values 0 0 0 0

# drawing on the 5 nm grid
proc grid {v} { return [format %.3f [expr {round($v * 200) / 200.0}]] }
proc r {layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}
proc sq {layer x y half} { r $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }
proc pin {name layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    label $name c $layer
    port make
}

# unit array geometry
set pitch_x 3.8
set pitch_y 2.64
set rows 16
set ring_gap 6.36
set strip_end 0.82
set edge_gap 1.6
# metal3 track places in a column, under the plate
set slot_places {0.3 0.72 1.14 1.56 1.98 2.4}
set edge_extension 0.6
set bus_pitch 1.0

# columns: ring, 38 main, ring, the ring columns edge_gap off the main block; main column j mirrors
# to mirror_sum - j
set main_columns 38
set columns [expr {$main_columns + 2}]
set last [expr {$columns - 1}]
set mirror_sum [expr {$main_columns + 1}]
set centre [expr {$mirror_sum / 2}]
proc column_x {j} {
    global pitch_x edge_gap array_x0 last
    set x [expr {$array_x0 + $pitch_x * $j}]
    if {$j > 0} { set x [expr {$x + $edge_gap}] }
    if {$j == $last} { set x [expr {$x + $edge_gap}] }
    return $x
}
proc column_kind {j} {
    global last
    return [expr {$j == 0 || $j == $last ? "ring" : "main"}]
}

# left half of the main block from the centre out: bottom-plate nets and their units per column
# every group of 16 or more units has columns to itself and small groups share a column with a
# vss track between them, so no two bottom-plate tracks run side by side. A fine column never
# borders another one: plates of neighbouring columns couple about 0.5 fF a unit, which would make
# the charge that one fine bit draws depend on another within a conversion
set main_plan {
    {bf0 1 bf1 1} {bs0 16} {bf2 2 bf3 2} {bs1 16} {bf4 4 bf5 8} {bs2 16} {bf6 16} {bs3 16}
    {bs4 16} {bs5 16} {bs6 16} {bs7 16} {bs8 16} {bs9 16} {bs10 16} {bs11 16}
    {bs12 16} {bs13 16} {bs14 16}
}

# aux block, left of the main block's ring and beside its drivers: its plates carry no signal
# charge, so it needs no centroid. Each bit's units sit on one metal5 sheet straight above its own
# driver, the columns of a bit joined at their foot, so that a bit's wiring is its driver's riser.
# Columns stand at the slice pitch; an empty column parts the long sheets, whose sides would
# otherwise couple about 2 fF
set aux_plan {{ba6 32} {ba6 32} {} {ba5 32} {} {ba4 16} {ba3 8} {ba2 4} {ba1 2} {ba0 1}}
set aux_pitch_x 4.52
set aux_space 3.0

# placement table: unit(j,i) = bottom-plate net, or "spare" for a plate with no capacitor. The
# right half is the point mirror (mirror_sum - j, rows - 1 - i), where bf0 faces a grounded unit;
# a column's first net starts at the bottom row, the last ends at the top row and a middle one is
# centred. A column of small fine groups stacks them from the bottom row, one spare row apart,
# and mirrors them in x alone: their tracks then end a few rows above the bus, because a track
# that climbs the column past spare plates carries 4 to 5 fF to vss, which each raise of the bit
# takes from the reservoir and which slows its settling at the slow corner
proc place_column {j plan} {
    global unit rows mirror_sum
    set mirror [expr {$mirror_sum - $j}]
    for {set i 0} {$i < $rows} {incr i} {
        set unit($j,$i) spare
        set unit($mirror,$i) spare
    }
    set nets [expr {[llength $plan] / 2}]
    set stacked [expr {$nets > 1 && [llength [lsearch -all -inline -not -glob [dict keys $plan] bf*]] == 0}]
    set m 0
    set next 0
    foreach {net count} $plan {
        if {$stacked} {
            set first $next
            set next [expr {$first + $count + 1}]
        } elseif {$m == 0} {
            set first 0
        } elseif {$m == $nets - 1} {
            set first [expr {$rows - $count}]
        } else {
            set first [expr {($rows - $count) / 2}]
        }
        for {set i $first} {$i < $first + $count} {incr i} {
            if {$i >= $rows || $unit($j,$i) ne "spare"} { error "column $j: no room for $net" }
            set unit($j,$i) $net
            set mirror_row [expr {$stacked ? $i : $rows - 1 - $i}]
            set unit($mirror,$mirror_row) [expr {$net eq "bf0" ? "vss" : $net}]
        }
        incr m
    }
}
set j $centre
foreach plan $main_plan { place_column $j $plan; incr j -1 }
if {$j != 0} { error "main plan fills [expr {$centre - $j}] columns" }

# bus block lines, bottom to top: fine 16, a vss shield, fine 32r and an empty place, then the
# segments and vss next to the array, where most tracks come down. A fine line has no shield on
# its other side, because each fF beside it costs the reservoir at every raise. The smaller fine
# bits have no line in the block: fine 4r to 1 sit in the fine row above it, 8 rises from the
# driver row, and each lands on a short line at the ring row. bf1 comes before bf0, so that its
# long track takes the left of their shared column, clear of the spares' vss stubs
set shields {shield0}
set bus_nets {bf5 shield0 bf6 empty}
for {set k 0} {$k < 15} {incr k} { lappend bus_nets bs$k }
lappend bus_nets vss bf1 bf0 bf2 bf3 bf4

# drivers
# p devices grow up from p_bottom and n devices down from n_top, so a new size moves only the
# tap rows; poly contacts sit between them at 0.5 to 2.05
set p_bottom 2.3
set n_top 0.25
set y_rh 0.5
set y_in 1.05
set y_dn 1.55
set y_dp 2.05
set d_contact 0.47

set p_top $p_bottom
set n_bottom $n_top
foreach {device wl} [array get size] {
    set w [lindex $wl 0]
    switch -glob $device {
        MNsw* { set n_bottom [expr {min($n_bottom, min(0.25, 0.75 - $w / 2) - $w / 2)}] }
        MP* { set p_top [expr {max($p_top, $p_bottom + max($w, 0.3))}] }
        MN* { set n_bottom [expr {min($n_bottom, $n_top - max($w, 0.3))}] }
    }
}
set ptap_y [expr {min(-0.9, $n_bottom - 0.65)}]
set ntap_y [expr {max(3.8, $p_top + 0.5)}]
set y_vres [expr {max(2.8, $p_bottom + max([lindex $size(MPo) 0], 0.3) / 2)}]
set bus_y0 [expr {$ntap_y + 2.2}]
set pin_y [expr {$ptap_y - 1.1}]

proc bus_y {net} {
    global bus_nets bus_y0 bus_pitch landing
    if {[info exists landing($net)]} { return $landing($net) }
    set k [lsearch -exact $bus_nets $net]
    if {$k < 0} { error "no bus for $net" }
    return [expr {$bus_y0 + $bus_pitch * $k}]
}

# fine row of the slices of fine 4r to 1, on the vss bus line; use_row switches the drawing
# procs between the rows
foreach device {MPn MNn MPp MNp MPf MNf MPs MNs} {
    if {[lindex $size($device) 0] > 0.5} { error "$device: over 0.5 um does not fit the fine row" }
}
set shift [expr {[bus_y vss] + 0.9}]
set main_row {}
set fine_row {}
foreach name {p_bottom n_top y_rh y_in y_dn y_dp ptap_y ntap_y y_vres} {
    lappend main_row $name [set $name]
}
foreach {name y} {p_bottom 2.3 n_top 0.25 y_rh 0.5 y_in 1.05 y_dn 1.55 y_dp 2.05 ptap_y -0.9 ntap_y 4.2 y_vres 3.4} {
    lappend fine_row $name [expr {$y + $shift}]
}
proc use_row {row} { foreach {name y} $row { set ::$name $y } }
set landing(bf0) [expr {$shift + 5.0}]
set landing(bf1) [expr {$shift + 6.0}]

# the ring row sits just above the landings of fine 2 and 1; those of 4 and 4r lie in the gap
# above it, which their risers reach through the ring row
set y_a0 [expr {$landing(bf1) + 0.5}]
set landing(bf2) [expr {$y_a0 + 2.3}]
set landing(bf3) [expr {$y_a0 + 4.3}]
set landing(bf4) [expr {$y_a0 + 6.3}]

# one diffusion strip: contacts at the x in contacts, gates {x l} across it; returns its centre
proc strip {kind w x0 x1 contacts gates} {
    global p_bottom n_top
    set h [expr {max($w, 0.3)}]
    set yc [expr {$kind eq "n" ? $n_top - $h / 2 : $p_bottom + $h / 2}]
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$kind eq "n" ? "ndc" : "pdc"}]
    r $diff $x0 [expr {$yc - $w / 2}] $x1 [expr {$yc + $w / 2}]
    foreach x $contacts {
        if {$w < 0.3} {
            r $diff [expr {max($x0, $x - 0.15)}] [expr {$yc - 0.15}] [expr {min($x1, $x + 0.15)}] [expr {$yc + 0.15}]
        }
        sq $cont $x $yc 0.08
        r m1 [expr {$x - 0.11}] [expr {$yc - 0.16}] [expr {$x + 0.11}] [expr {$yc + 0.16}]
    }
    foreach gate $gates {
        lassign $gate x l
        r poly [expr {$x - $l / 2}] [expr {$yc - $w / 2 - 0.18}] [expr {$x + $l / 2}] [expr {$yc + $w / 2 + 0.18}]
    }
    return $yc
}

# poly contact with its metal1 pad
proc poly_contact {x y} {
    sq poly $x $y 0.15
    sq pc $x $y 0.08
    sq m1 $x $y 0.16
}

# poly from a device edge to a contact, in the device's gate length
proc poly_run {x l y0 y1} {
    r poly [expr {$x - $l / 2}] [expr {min($y0, $y1)}] [expr {$x + $l / 2}] [expr {max($y0, $y1)}]
}

proc vline {layer x y0 y1 {half 0.11}} { r $layer [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}] }
proc hline {layer y x0 x1 {half 0.11}} { r $layer [expr {min($x0, $x1)}] [expr {$y - $half}] [expr {max($x0, $x1)}] [expr {$y + $half}] }

# source to a rail: n sources go down to vss, p sources up to the ntap row
proc to_vss {x y} { global ptap_y; vline m1 $x $y [expr {$ptap_y + 0.2}] }
proc to_vdda {x y} { global ntap_y; vline m1 $x $y [expr {$ntap_y - 0.18}] }

# inverter column: gate at x, source left (mirror 0) or right (mirror 1); returns the drain x
proc inverter {x pw pl nw nl mirror} {
    global d_contact
    set s [expr {$mirror ? $x + $d_contact : $x - $d_contact}]
    set d [expr {$mirror ? $x - $d_contact : $x + $d_contact}]
    set x0 [expr {$x - $d_contact - 0.15}]
    set x1 [expr {$x + $d_contact + 0.15}]
    set yp [strip p $pw $x0 $x1 [list $s $d] [list [list $x $pl]]]
    set yn [strip n $nw $x0 $x1 [list $s $d] [list [list $x $nl]]]
    to_vss $s $yn
    to_vdda $s $yp
    vline m1 $d $yn $yp
    return $d
}

# output column: p source on vres, n source on vss, gates dp (upper) and dn (lower); returns the drain x
proc output_stage {x pw pl nw nl} {
    global y_dn y_dp d_contact p_bottom n_top y_vres
    set s [expr {$x - $d_contact}]
    set d [expr {$x + $d_contact}]
    set x0 [expr {$x - $d_contact - 0.15}]
    set x1 [expr {$x + $d_contact + 0.15}]
    set yp [strip p $pw $x0 $x1 [list $s $d] [list [list $x $pl]]]
    set yn [strip n $nw $x0 $x1 [list $s $d] [list [list $x $nl]]]
    to_vss $s $yn
    vline m1 $s [expr {min($yp, $y_vres) - 0.22}] [expr {max($yp, $y_vres) + 0.22}]
    sq via1 $s $y_vres 0.1
    poly_run $x $pl $y_dp $p_bottom
    poly_contact $x $y_dp
    poly_run $x $nl $n_top $y_dn
    poly_contact $x $y_dn
    vline m1 $d $yn $yp
    return $d
}

# gate of an input inverter from the n to the p diffusion, with its contact on the input line
proc gate_input {x pl nl} {
    global y_in p_bottom n_top
    poly_run $x $nl $n_top $y_in
    poly_run $x $pl $y_in $p_bottom
    poly_contact $x $y_in
    sq via1 $x $y_in 0.1
}

# the inverters' outputs to the output stage's gates, the input pin and the riser; returns the
# slice's right edge
proc slice_outputs {dn dp out xb xc input net nw} {
    global y_dn y_dp
    hline m1 $y_dn $dn $xc
    sq via1 $dp $y_dp 0.1
    sq via1 $xc $y_dp 0.1
    hline m2 $y_dp [expr {$xc - 0.15}] [expr {$dp + 0.15}] 0.15
    input_pin $xc $input
    riser $out $net $nw
    return [expr {$xb + 0.47 + 0.15}]
}

# regular slice: inverter n, output stage, inverter p; input on metal3 down to its pin. Inverter p
# has its drain on the far side, because dp falls as the plate rises and each fF between them costs
# the reservoir more than twice a fF to a rail
proc slice {x0 input net} {
    global size y_in y_dn y_dp p_bottom n_top
    set xa [expr {$x0 + 0.7}]
    set xc [expr {$xa + 1.45}]
    set xb [expr {$xc + 1.45}]
    lassign $size(MPn) pnw pnl; lassign $size(MNn) nnw nnl
    lassign $size(MPp) ppw ppl; lassign $size(MNp) npw npl
    lassign [stage_size $net] pow pol now nol
    set dn [inverter $xa $pnw $pnl $nnw $nnl 0]
    set dp [inverter $xb $ppw $ppl $npw $npl 0]
    set out [output_stage $xc $pow $pol $now $nol]
    gate_input $xa $pnl $nnl
    gate_input $xb $ppl $npl
    hline m2 $y_in [expr {$xa - 0.15}] [expr {$xb + 0.15}] 0.15
    return [slice_outputs $dn $dp $out $xb $xc $input $net $now]
}

# range slice: nor of the input and range_hiz in place of inverter n
proc range_slice {x0 input net} {
    global size y_in y_dn y_dp y_rh p_bottom n_top
    set x1 [expr {$x0 + 0.7}]
    set x2 [expr {$x1 + 0.9}]
    set xc [expr {$x2 + 0.47 + 0.15 + 0.21 + 0.15 + 0.47}]
    set xb [expr {$xc + 1.45}]
    lassign $size(MPr1) p1w p1l; lassign $size(MPr2) p2w p2l
    lassign $size(MNr1) n1w n1l; lassign $size(MNr2) n2w n2l
    lassign $size(MPp) ppw ppl; lassign $size(MNp) npw npl
    lassign [stage_size $net] pow pol now nol
    set left [expr {$x1 - 0.47}]
    set middle [expr {($x1 + $x2) / 2}]
    set right [expr {$x2 + 0.47}]
    if {$p1w != $p2w || $n1w != $n2w} { error "the nor's series pair and its parallel pair each need one width" }
    set yp [strip p $p1w [expr {$left - 0.15}] [expr {$right + 0.15}] [list $left $right] [list [list $x1 $p1l] [list $x2 $p2l]]]
    set yn [strip n $n1w [expr {$left - 0.15}] [expr {$right + 0.15}] [list $left $middle $right] [list [list $x1 $n2l] [list $x2 $n1l]]]
    to_vss $left $yn
    to_vss $right $yn
    to_vdda $left $yp
    vline m1 $right $yp $y_dn
    vline m1 $middle $yn [expr {$y_dn + 0.11}]
    poly_run $x1 $n2l $n_top $y_rh
    poly_run $x1 $p1l $y_rh $p_bottom
    poly_contact $x1 $y_rh
    sq via1 $x1 $y_rh 0.1
    poly_run $x2 $n1l $n_top $y_in
    poly_run $x2 $p2l $y_in $p_bottom
    poly_contact $x2 $y_in
    sq via1 $x2 $y_in 0.1
    set dp [inverter $xb $ppw $ppl $npw $npl 0]
    set out [output_stage $xc $pow $pol $now $nol]
    gate_input $xb $ppl $npl
    hline m2 $y_in [expr {$x2 - 0.15}] [expr {$xb + 0.15}] 0.15
    return [slice_outputs $middle $dp $out $xb $xc $input $net $now]
}

# input: via2 on the input track, metal3 down to a pin below the vss rail
proc input_pin {x name} {
    global y_in pin_y
    set y $pin_y
    sq via2 $x $y_in 0.1
    vline m3 $x [expr {$y_in + 0.15}] $y
    pin $name metal3 [expr {$x - 0.11}] $y [expr {$x + 0.11}] [expr {$y + 0.3}]
}

# driver output: metal1 from its n drain up to its bus line. An aux bit's leaves metal1 above its
# p device, between the dp line and the vres strap, and crosses the nwell on metal4 to the foot of
# its sheet just above the ntap row
set risers {}
set aux_via_y [expr {$p_bottom + 1.3}]
set aux_foot_y [expr {$ntap_y + 1.2}]
foreach device {MPa MPas} {
    if {[lindex $size($device) 0] > 1.0} { error "$device: an aux p device over 1 um reaches the riser's vias" }
}
if {abs($aux_via_y - $y_vres) < 0.61} { error "the vres strap runs into the aux risers' vias" }
proc riser {x net nw} {
    global risers n_top aux_via_y aux_foot_y
    set y0 [expr {$n_top - max($nw, 0.3) / 2}]
    if {[string match ba* $net]} {
        vline m1 $x $y0 [expr {$aux_via_y + 0.2}]
        foreach metal {m2 m3 m4} { sq $metal $x $aux_via_y 0.2 }
        foreach via {via1 via2 via3} { sq $via $x $aux_via_y 0.1 }
        vline m4 $x $aux_via_y $aux_foot_y
        sq m4 $x $aux_foot_y 0.2
        sq via4 $x $aux_foot_y 0.1
    } else {
        set y [bus_y $net]
        vline m1 $x $y0 [expr {$y + 0.15}]
        sq via1 $x $y 0.1
    }
    lappend risers $x $net
}

# switches sit apart from the rows, centred at 0.25 up to 1 um wide
proc switch_strip {yc w x0 x1 contacts gates} {
    global n_top
    set saved $n_top
    set n_top [expr {$yc + $w / 2}]
    strip n $w $x0 $x1 $contacts $gates
    set n_top $saved
}

# input switch on the boosted gate: source on vin, drain to the bus
proc switch {x w l net} {
    global y_in
    set yc [expr {min(0.25, 0.75 - $w / 2)}]
    set s [expr {$x - 0.47}]
    set d [expr {$x + 0.47}]
    switch_strip $yc $w [expr {$s - 0.15}] [expr {$d + 0.15}] [list $s $d] [list [list $x $l]]
    poly_run $x $l [expr {$yc + $w / 2}] $y_in
    poly_contact $x $y_in
    sq via1 $x $y_in 0.1
    vline m1 $s [expr {min($yc, 0.25) - 0.22}] [expr {max($yc, 0.25) + 0.22}]
    sq via1 $s 0.25 0.1
    set y [bus_y $net]
    vline m1 $d $yc [expr {$y + 0.15}]
    sq via1 $d $y 0.1
    global risers
    lappend risers $d $net
}

# driver row: each main driver within the span of its own columns, inner nets nearest the centre,
# fine 4r to 1 straight above their places in the fine row; the aux drivers go under their own
# sheets once the array is placed
proc input_of {net} { return [string map {bs seg bf fine ba aux} [string range $net 0 1]]\[[string range $net 2 end]\] }
set x 0.6
set slice_nets {bs10 bs9 bs8 bs7 bs6 bs5 bs3 bs2 bs1 bf2 bf1 bf0 bs0 bf3 bf4 bf6 bs4}
set fine_nets {bf3 bf2 bf1 bf0}
foreach net $slice_nets {
    set in_fine_row [expr {$net in $fine_nets}]
    if {$in_fine_row} {
        use_row $fine_row
        if {![info exists fine_x0]} { set fine_x0 $x }
    }
    set x [expr {[slice $x [input_of $net] $net] + 0.3}]
    if {$in_fine_row} {
        set fine_x1 [expr {$x - 0.3}]
        use_row $main_row
    }
}
set range_x0 $x
foreach {input net} {seg[11] bs11 seg[12] bs12 seg[13] bs13 seg[14] bs14 fine[5] bf5} {
    set x [expr {[range_slice $x $input $net] + 0.3}]
}
set well_x1 $x
hline m2 $y_rh [expr {$range_x0 + 0.4}] [expr {$x - 3.0}] 0.15
pin range_hiz metal2 [expr {$range_x0 + 0.4}] [expr {$y_rh - 0.15}] [expr {$range_x0 + 0.7}] [expr {$y_rh + 0.15}]

# switches
set switch_x0 [expr {$x + 1.0}]
set x [expr {$switch_x0 + 0.62}]
foreach net {bs11 bs12 bs13 bs14} { switch $x {*}$size(MNsw) $net; set x [expr {$x + 1.8}] }
switch $x {*}$size(MNsw16) bf5
set switch_x1 [expr {$x + 0.62}]
hline m2 $y_in $switch_x0 $switch_x1 0.15
hline m2 0.25 $switch_x0 $switch_x1 0.15
pin gate metal2 $switch_x0 [expr {$y_in - 0.15}] [expr {$switch_x0 + 0.3}] [expr {$y_in + 0.15}]
pin vin metal2 $switch_x0 0.1 [expr {$switch_x0 + 0.3}] 0.4

# the main block centred over bf0's riser
set middle [lindex $risers [expr {[lsearch -exact $risers bf0] - 1}]]
set array_x0 [expr {$middle - ($centre + 1) * $pitch_x - $edge_gap + 0.325}]

# unit cell relative to (column left, row centre): mim, plate, via4
proc mim {xl yc} {
    r mimcc [expr {$xl + 0.875}] [expr {$yc - 0.575}] [expr {$xl + 2.03}] [expr {$yc + 0.58}]
}
proc plate {xl yc} {
    r m5 [expr {$xl + 0.275}] [expr {$yc - 1.175}] [expr {$xl + 2.63}] [expr {$yc + 1.18}]
}

# aux block: sheets from the foot up, each bit's driver under its first column, and a TopMetal1
# strip (vss) over each column
set aux_x0 [expr {[column_x 0] + 0.275 - $aux_space - 2.63 - $aux_pitch_x * ([llength $aux_plan] - 1)}]
set aux_y0 [expr {$aux_foot_y + 1.775}]
set aux_rows 0
foreach plan $aux_plan { if {$plan ne ""} { set aux_rows [expr {max($aux_rows, [lindex $plan 1])}] } }
set aux_top [expr {$aux_y0 + $pitch_y * ($aux_rows - 1) + 1.18}]
set k 0
foreach plan $aux_plan {
    set xl [expr {$aux_x0 + $aux_pitch_x * $k}]
    set xm [expr {$xl + 1.455}]
    incr k
    if {$plan eq ""} continue
    lassign $plan net count
    if {![info exists aux_first($net)]} {
        set aux_first($net) $xl
        slice [expr {$xm - 2.62}] [input_of $net] $net
    }
    r m6 [expr {$xm - 0.82}] [expr {$aux_y0 - 1.175}] [expr {$xm + 0.82}] [expr {$aux_top + 2.64}]
    r m5 [expr {$aux_first($net) + 0.275}] [expr {$aux_foot_y - 0.25}] [expr {$xl + 2.63}] [expr {$aux_foot_y + 0.25}]
    r m5 [expr {$xl + 0.275}] [expr {$aux_foot_y - 0.25}] [expr {$xl + 2.63}] [expr {$aux_y0 + $pitch_y * ($count - 1) + 1.18}]
    for {set i 0} {$i < $count} {incr i} { mim $xl [expr {$aux_y0 + $pitch_y * $i}] }
}
set row_x0 [expr {$aux_x0 + 1.455 - 2.62 - 0.6}]

# wells, taps and rails
set row_x1 [expr {$switch_x1 + 0.3}]
r nwell [expr {$row_x0 - 0.3}] 1.8 [expr {$well_x1 + 0.3}] [expr {$ntap_y + 0.5}]
r nsd $row_x0 [expr {$ntap_y - 0.15}] $well_x1 [expr {$ntap_y + 0.15}]
r psd $row_x0 [expr {$ptap_y - 0.15}] $row_x1 [expr {$ptap_y + 0.15}]
r m1 [expr {$row_x0 - 1.0}] [expr {$ptap_y - 0.2}] $row_x1 [expr {$ptap_y + 0.2}]
r m2 [expr {$row_x0 - 0.3}] [expr {$ntap_y - 0.18}] $well_x1 [expr {$ntap_y + 0.18}]
r m2 [expr {$row_x0 - 0.3}] [expr {$y_vres - 0.2}] $well_x1 [expr {$y_vres + 0.2}]
pin vdda metal2 [expr {$row_x0 - 0.3}] [expr {$ntap_y - 0.18}] $row_x0 [expr {$ntap_y + 0.18}]
pin vres metal2 [expr {$row_x0 - 0.3}] [expr {$y_vres - 0.2}] $row_x0 [expr {$y_vres + 0.2}]
pin vss metal1 [expr {$row_x0 - 1.0}] [expr {$ptap_y - 0.2}] [expr {$row_x0 - 0.7}] [expr {$ptap_y + 0.2}]
for {set t [expr {$row_x0 + 0.3}]} {$t < $row_x1 - 0.3} {set t [expr {$t + 0.8}]} { sq psc $t $ptap_y 0.08 }

# ntap metal1 in the gaps between the output risers and the vss riser, with contacts and vias
# every 0.5 um; a gap starts right at a riser's keep-out, where an inverter's vdda line lands
proc ntap_row {x0 x1 blocked} {
    global ntap_y
    set gaps [list $x0]
    foreach span [lsort -real -index 0 $blocked] {
        if {[lindex $span 1] > $x0 && [lindex $span 0] < $x1} { lappend gaps {*}$span }
    }
    lappend gaps $x1
    foreach {a b} $gaps {
        if {$b - $a < 0.5} continue
        r m1 $a [expr {$ntap_y - 0.18}] $b [expr {$ntap_y + 0.18}]
        for {set t [expr {$a + 0.25}]} {$t <= $b - 0.25} {set t [expr {$t + 0.5}]} {
            sq nsc $t $ntap_y 0.08
            sq via1 $t $ntap_y 0.1
        }
    }
}
set vss_x -0.6
set blocked [list [list [expr {$vss_x - 0.4}] [expr {$vss_x + 0.4}]]]
foreach {rx net} $risers { lappend blocked [list [expr {$rx - 0.4}] [expr {$rx + 0.4}]] }
ntap_row $row_x0 $well_x1 $blocked

# fine row: well, taps and rails; its vss taps sit on the vss bus line, and vdda and vres come up
# on metal3 from the driver row's rails. The vres line runs between two vdda lines, which keep it
# from the fine inputs' long metal3
set feed_x [expr {$fine_x0 + 4.0}]
set feeds [list [expr {$feed_x - 0.6}] $ntap_y $feed_x $y_vres [expr {$feed_x + 0.6}] $ntap_y]
use_row $fine_row
set x0 [expr {$fine_x0 - 0.3}]
set x1 [expr {$fine_x1 + 0.3}]
r nwell [expr {$x0 - 0.3}] [expr {$p_bottom - 0.5}] [expr {$x1 + 0.3}] [expr {$ntap_y + 0.4}]
r nsd $x0 [expr {$ntap_y - 0.15}] $x1 [expr {$ntap_y + 0.15}]
r psd $x0 [expr {$ptap_y - 0.15}] $x1 [expr {$ptap_y + 0.15}]
r m1 $x0 [expr {$ptap_y - 0.2}] $x1 [expr {$ptap_y + 0.2}]
r m2 $x0 [expr {$ntap_y - 0.18}] $x1 [expr {$ntap_y + 0.18}]
r m2 $x0 [expr {$y_vres - 0.2}] $x1 [expr {$y_vres + 0.2}]
for {set t [expr {$x0 + 0.3}]} {$t < $x1 - 0.3} {set t [expr {$t + 0.8}]} {
    sq psc $t $ptap_y 0.08
    sq via1 $t $ptap_y 0.1
}
ntap_row $x0 $x1 $blocked
lappend bus_span(vss) $x0 $x1
foreach {fx main_y} $feeds fine_y [list $ntap_y $y_vres $ntap_y] {
    vline m3 $fx [expr {$main_y - 0.15}] [expr {$fine_y + 0.15}]
    sq via2 $fx $main_y 0.1
    sq via2 $fx $fine_y 0.1
}
use_row $main_row

# vss from the rail to its bus line
vline m1 $vss_x $ptap_y [expr {[bus_y vss] + 0.15}]
sq via1 $vss_x [bus_y vss] 0.1

# array
proc row_y {i} {
    global y_a0 ring_gap pitch_y rows
    if {$i < 0} { return $y_a0 }
    if {$i >= $rows} { return [expr {$y_a0 + 2 * $ring_gap + ($rows - 1) * $pitch_y}] }
    return [expr {$y_a0 + $ring_gap + $pitch_y * $i}]
}

# columns: top-plate strip, plates, capacitors and tracks
for {set j 0} {$j < $columns} {incr j} {
    set xl [column_x $j]
    set kind [column_kind $j]
    set xm [expr {$xl + 1.455}]
    if {$kind eq "main"} {
        # the outer main strips reach further over their plates, for the fringe that a top-plate
        # neighbour would give
        set left [expr {$j == 1 ? $edge_extension : 0}]
        set right [expr {$j == $last - 1 ? $edge_extension : 0}]
        r m6 [expr {$xm - 0.82 - $left}] [expr {[row_y 0] - $strip_end}] [expr {$xm + 0.82 + $right}] [expr {[row_y [expr {$rows - 1}]] + $strip_end}]
    } else {
        r m6 [expr {$xm - 0.82}] [expr {[row_y -1] - 0.82}] [expr {$xm + 0.82}] [expr {[row_y $rows] + 0.82}]
    }
    # ring units: plates joined into the vss frame
    if {$kind eq "ring"} {
        r m5 [expr {$xl + 0.275}] [expr {[row_y -1] - 1.175}] [expr {$xl + 3.1}] [expr {[row_y $rows] + 1.18}]
        for {set i 0} {$i < $rows} {incr i} { mim $xl [row_y $i] }
        continue
    }
    # tracks in bus order with vss between two nets and beside spares, spread over the places
    array unset here
    for {set i 0} {$i < $rows} {incr i} {
        set net [string map {spare vss} $unit($j,$i)]
        set here($net) [expr {[info exists here($net)] ? $here($net) + 1 : 1}]
    }
    set tracks {}
    foreach net $bus_nets {
        if {$net eq "vss" || ![info exists here($net)]} continue
        if {[llength $tracks] > 0} { lappend tracks vss }
        lappend tracks $net
    }
    if {[info exists here(vss)] && "vss" ni $tracks} { lappend tracks vss }
    set count [llength $tracks]
    if {$count > [llength $slot_places]} { error "column $j needs $count tracks" }
    array unset slot_of
    array unset left_side
    set k 0
    foreach net $tracks {
        set index [expr {$count == 1 ? 3 : round($k * 5.0 / ($count - 1))}]
        incr k
        set sx [expr {$xl + [lindex $slot_places $index]}]
        set top_row [expr {$rows - 1}]
        if {$net ne "vss"} {
            for {set i 0} {$i < $rows} {incr i} { if {$unit($j,$i) eq $net} { set top_row $i } }
        }
        if {$net eq "vss"} {
            set yb [row_y -1]
        } else {
            set yb [bus_y $net]
            sq via2 [expr {$sx + 0.105}] $yb 0.1
            lappend bus_span($net) $sx [expr {$sx + 0.21}]
        }
        r m3 $sx [expr {$yb - 0.15}] [expr {$sx + 0.21}] [expr {[row_y $top_row] + 0.15}]
        if {[info exists slot_of($net)]} continue
        set slot_of($net) $sx
        set left_side($net) [expr {$index < 3}]
    }

    # plates reach their track on metal4 from the near edge, so a stub crosses no other net; the
    # spares' track ends on the ring row
    for {set i -1} {$i < $rows} {incr i} {
        set yc [row_y $i]
        if {$i < 0} {
            if {![info exists slot_of(vss)]} continue
            set net vss
        } else {
            set net $unit($j,$i)
            plate $xl $yc
            if {$net ne "spare"} { mim $xl $yc }
        }
        set net [string map {spare vss} $net]
        set sx $slot_of($net)
        if {$left_side($net)} {
            r m4 [expr {$xl + 0.275}] [expr {$yc - 0.15}] [expr {max($sx + 0.26, $xl + 0.775)}] [expr {$yc + 0.15}]
            sq via4 [expr {$xl + 0.425}] $yc 0.1
        } else {
            r m4 [expr {min($sx - 0.05, $xl + 2.13)}] [expr {$yc - 0.15}] [expr {max($sx + 0.26, $xl + 2.63)}] [expr {$yc + 0.15}]
            sq via4 [expr {$xl + 2.48}] $yc 0.1
        }
        sq via3 [expr {$sx + 0.105}] $yc 0.1
    }
}

# ring rows: vss frame on metal5 and TopMetal1; its tie to metal5 at the lower left corner
set ring_x0 [column_x 0]
set ring_x1 [column_x $last]
foreach i [list -1 $rows] {
    set yc [row_y $i]
    r m5 [expr {$ring_x0 + 0.275}] [expr {$yc - 1.175}] [expr {$ring_x1 + 3.1}] [expr {$yc + 1.18}]
    r m6 [expr {$ring_x0 + 0.635}] [expr {$yc - 0.82}] [expr {$ring_x1 + 2.275}] [expr {$yc + 0.82}]
    for {set j 0} {$j < $columns} {incr j} {
        if {$i == -1 && $j == 0} continue
        mim [column_x $j] $yc
    }
}
set tie_x [expr {$ring_x0 + 1.455}]
set tie_y [row_y -1]
sq via5 $tie_x $tie_y 0.31
sq via4 [expr {$ring_x0 + 2.94}] $tie_y 0.1
r m4 [expr {$ring_x0 + 0.15 - 0.05}] [expr {$tie_y - 0.25}] [expr {$ring_x0 + 3.09}] [expr {$tie_y + 0.25}]
sq via3 [expr {$ring_x0 + 0.15 + 0.105}] $tie_y 0.1
r m3 [expr {$ring_x0 + 0.15}] [expr {[bus_y [lindex $bus_nets 0]] - 0.15}] [expr {$ring_x0 + 0.15 + 0.21}] [expr {$tie_y + 0.15}]
sq via2 [expr {$ring_x0 + 0.15 + 0.105}] [bus_y vss] 0.1
lappend bus_span(vss) [expr {$ring_x0 + 0.15}] [expr {$ring_x0 + 0.15 + 0.21}]

# top plate: main strips joined above the last row
set top_y [expr {[row_y [expr {$rows - 1}]] + $strip_end}]
r m6 [expr {[column_x 1] + 0.635}] $top_y [expr {[column_x [expr {$last - 1}]] + 2.275}] [expr {$top_y + 1.64}]
pin top metal6 [expr {[column_x $centre] + 0.635}] $top_y [expr {[column_x $centre] + 2.275}] [expr {$top_y + 1.64}]

# aux top plates: a TopMetal1 bar above the aux block into the ring's left column
r m6 [expr {$aux_x0 + 0.635}] [expr {$aux_top + 1.0}] [expr {$ring_x0 + 2.275}] [expr {$aux_top + 2.64}]
r m6 [expr {$ring_x0 + 0.635}] [row_y $rows] [expr {$ring_x0 + 2.275}] [expr {$aux_top + 2.64}]

# bus lines from the first to the last connection
foreach {rx net} $risers { if {![string match ba* $net]} { lappend bus_span($net) [expr {$rx - 0.11}] [expr {$rx + 0.11}] } }
lappend bus_span(vss) [expr {$vss_x - 0.11}] [expr {$vss_x + 0.11}]
set bus_x1 0
foreach {net xs} [array get bus_span] { set bus_x1 [expr {max($bus_x1, [tcl::mathfunc::max {*}$xs])}] }
foreach shield $shields {
    set bus_span($shield) [list [expr {$ring_x0 + 0.15}] $bus_x1]
    sq via2 [expr {$ring_x0 + 0.15 + 0.105}] [bus_y $shield] 0.1
}
foreach net $bus_nets {
    if {$net eq "empty"} continue
    set xs [lsort -real $bus_span($net)]
    hline m2 [bus_y $net] [expr {[lindex $xs 0] - 0.05}] [expr {[lindex $xs end] + 0.05}] 0.15
}

# output
select top cell
expand
drc on
drc check
drc catchup
puts "drc count: [drc list count total]"
if {[info exists env(LAYOUT_DRC_WHY)]} { puts [drc listall why] }
gds write $out_dir/cdac_side.gds
save $out_dir/cdac_side.mag
quit -noprompt
