# whole-converter pass: deck, host writes, ngspice run and its per-conversion records
namespace eval deck {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable warmup 2
    # the 16 levels run as this many ngspice runs side by side, each after its own warm-up
    variable parts 2
    variable conversions [expr {$warmup + 16 / $parts}]
    # differential lsb of the design span of 1.951 vpp
    variable lsb [expr {1.951 / 1024}]
    # offsets from each bin centre in lsb, none on a threshold; the outer levels are set apart
    variable offsets {0 -18 16 -14 12 -10 8 -6 6 -8 10 -12 14 -16 18 0}
    # coarse codes in the order converted, half in each part after its warm-up in code 7. The
    # first coarse decision of each (the input's sign) goes against the last coarse decision before
    # it (the code's lowest bit), so it must turn over the coarse comparator's held output.
    variable order {0 8 9 1 2 10 11 3 4 12 13 5 6 14 15 7}
    # outer levels 2 lsb of the 1.8 vpp full scale beyond it, so a short span fails the bench
    variable outer [expr {0.9 + 2 * 1.8 / 1024}]
    variable period 100e-9
    # reservoir readings are written as offsets from vref to keep their digits
    variable vref ""
    variable first_change 15e-9
    # the logic's own output delay in co-simulation
    variable cosim_delay 10e-12
    # the bridge delay of the comparator decisions into the logic in the bench, and the shortest
    # delay of a buffer after it
    variable decision_bridge_delay 10e-12
    variable decision_buffer_delay 1e-12
    # the bench's decision inputs of the logic by capture group of the routed controller
    variable input_groups {
        cmp {cmp_pd cmp_nd}
        ccmp {ccmp_pd ccmp_nd}
    }
    # the bench's logic outputs by port group of the routed controller
    variable output_groups {
        track track_d
        rechg rechg_d
        range_hiz range_hiz_d
        cclk cclk_d
        clk_cmp clk_cmp_d
        csw {csw5_d csw4_d csw3_d csw2_d csw1_d csw0_d}
        seg {sp14 sp13 sp12 sp11 sp10 sp9 sp8 sp7 sp6 sp5 sp4 sp3 sp2 sp1 sp0
             sn14 sn13 sn12 sn11 sn10 sn9 sn8 sn7 sn6 sn5 sn4 sn3 sn2 sn1 sn0}
        fine {fp6 fp5 fp4 fp3 fp2 fp1 fp0 fn6 fn5 fn4 fn3 fn2 fn1 fn0}
        aux {ax6 ax5 ax4 ax3 ax2 ax1 ax0}
    }
}
source [file join $deck::root flow report.tcl]

# coarse code of each conversion of a part, or of all parts after one warm-up; warm-up
# conversions sit in code 7
proc deck::level_codes {{part ""}} {
    variable warmup
    variable parts
    variable order
    if {$part eq ""} {
        set first 0
        set count 16
    } elseif {[string is integer -strict $part] && $part >= 0 && $part < $parts} {
        set first [expr {$part * 16 / $parts}]
        set count [expr {16 / $parts}]
    } else {
        error "no part $part of $parts"
    }
    return [list {*}[lrepeat $warmup 7] {*}[lrange $order $first [expr {$first + $count - 1}]]]
}

# input level in lsb of each conversion of a part, or of all parts after one warm-up
proc deck::levels {{part ""}} {
    variable offsets
    variable outer
    variable lsb
    set result {}
    foreach c [level_codes $part] {
        switch $c {
            0 { lappend result [expr {-$outer / $lsb}] }
            15 { lappend result [expr {$outer / $lsb}] }
            default { lappend result [expr {64 * $c - 480 + [lindex $offsets $c] + 0.3}] }
        }
    }
    return $result
}

# input sources of a part: each level is taken during the track window of its conversion
proc deck::level_sources {part} {
    variable lsb
    variable period
    variable first_change
    set points_p {}
    set points_n {}
    set k 0
    foreach level [levels $part] {
        set half [expr {$level * $lsb / 2}]
        set start [expr {$k == 0 ? 0 : $first_change + $k * $period}]
        set end [expr {$k == 0 ? 0 : $start + 100e-12}]
        if {$k > 0} {
            lappend points_p [format %.6e $start] "\{vcm+$previous\}"
            lappend points_n [format %.6e $start] "\{vcm-$previous\}"
        }
        lappend points_p [format %.6e $end] "\{vcm+$half\}"
        lappend points_n [format %.6e $end] "\{vcm-$half\}"
        set previous $half
        incr k
    }
    return "vlevel_p level_p 0 pwl([join $points_p])\nvlevel_n level_n 0 pwl([join $points_n])"
}

# host writes as a d_source vector: one write a cycle from 17.5 ns, set up on the falling edge
proc deck::write_vector {path writes} {
    set file [open $path w]
    set time 0.0
    puts $file "0 [join [lrepeat 14 0s]]"
    set k 0
    foreach {address data} $writes {
        set bits [list 1s]
        for {set b 4} {$b >= 0} {incr b -1} { lappend bits "[expr {($address >> $b) & 1}]s" }
        for {set b 7} {$b >= 0} {incr b -1} { lappend bits "[expr {($data >> $b) & 1}]s" }
        puts $file "[format %.6e [expr {17.5e-9 + 5e-9 * $k}]] [join $bits]"
        incr k
    }
    puts $file "[format %.6e [expr {17.5e-9 + 5e-9 * $k}]] [join [lrepeat 14 0s]]"
    close $file
}

# the bench with every logic output into the blocks delayed by its group's routed delay at the
# corner (flow/port_delays.txt), less the co-simulation's own delay, through a d_buffer
proc deck::routed_outputs {bench table_path corner} {
    variable output_groups
    variable cosim_delay
    set table [flow::read_port_delays $table_path]
    if {![dict exists $table $corner]} { error "no routed port delays for corner '$corner' in $table_path" }
    if {![regexp -indices {\na_out \[([^\]]*)\]} $bench -> span]} { error "the bench has no a_out instance" }

    set renamed {}
    set models {}
    dict for {group nodes} $output_groups {
        set delays {}
        foreach value [dict get $table $corner $group] {
            set delay [expr {$value * 1e-9 - $cosim_delay}]
            if {$delay <= 0} { error "routed $group delay of $value ns is shorter than the co-simulation's own" }
            lappend delays [format %.4e $delay]
        }
        lappend models ".model routed_$group d_buffer(rise_delay=[lindex $delays 0] fall_delay=[lindex $delays 1])"
        foreach node $nodes {
            dict set renamed $node ${node}_routed
            lappend models "a_routed_$node $node ${node}_routed routed_$group"
        }
    }

    set found {}
    set lines {}
    foreach line [split [string range $bench {*}$span] \n] {
        set tokens {}
        foreach token [split $line " "] {
            if {[dict exists $renamed $token]} {
                lappend found $token
                set token [dict get $renamed $token]
            } elseif {$token ne "" && $token ne "+"} {
                error "logic output '$token' of the bench belongs to no routed group"
            }
            lappend tokens $token
        }
        lappend lines [join $tokens " "]
    }
    if {[llength [lsort -unique $found]] != [dict size $renamed] || [llength $found] != [dict size $renamed]} {
        error "the bench's a_out instance does not take every routed output exactly once"
    }
    set bench [string replace $bench {*}$span [join $lines \n]]
    return "$bench\n* logic outputs delayed by the routed controller at the $corner corner\n[join $models \n]"
}

# the bench with each comparator decision reaching the logic after its group's routed capture
# delay at the corner (flow/port_delays.txt), less the bridge's own delay: the logic samples on
# the ideal clock edge, so a decision that the routed registers would miss is missed here too. A
# capture delay below the bridge's own, which the fast corner can give, is taken as the bridge's,
# so the deck then gives the comparator a few picoseconds less than the routed block does.
proc deck::routed_inputs {bench table_path corner} {
    variable input_groups
    variable decision_bridge_delay
    variable decision_buffer_delay
    set table [flow::read_port_delays $table_path]
    if {![dict exists $table $corner]} { error "no routed capture delays for corner '$corner' in $table_path" }
    if {![regexp -indices {\na_sar \[([^\]]*)\]} $bench -> span]} { error "the bench has no a_sar instance" }

    set inputs [string range $bench {*}$span]
    set models {}
    dict for {group nodes} $input_groups {
        set delays {}
        foreach value [dict get $table $corner $group] {
            lappend delays [format %.4e [expr {max($value * 1e-9 - $decision_bridge_delay, $decision_buffer_delay)}]]
        }
        lappend models ".model captured_$group d_buffer(rise_delay=[lindex $delays 0] fall_delay=[lindex $delays 1])"
        foreach node $nodes {
            if {[regexp -all "\\m$node\\M" $inputs] != 1} { error "decision input '$node' is not taken exactly once by the logic" }
            regsub "\\m$node\\M" $inputs ${node}_routed inputs
            lappend models "a_captured_$node $node ${node}_routed captured_$group"
        }
    }
    set bench [string replace $bench {*}$span $inputs]
    return "$bench\n* comparator decisions delayed by the routed capture path at the $corner corner\n[join $models \n]"
}

# ngspice set-up with the kit's compiled models, one thread
proc deck::write_spiceinit {dir} {
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set file [open [file join $dir .spiceinit] w]
    puts $file "set num_threads=1\nset ng_nomodcheck\nset norefvalue"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} { puts $file "osdi $osdi/$model.osdi" }
    close $file
}

# one pass in its own folder, a subfolder for each part; writes is a flat list of address and data
proc deck::write {dir header netlist writes options} {
    variable parts
    for {set part 0} {$part < $parts} {incr part} {
        write_part [file join $dir part_$part] $part $header $netlist $writes $options
    }
}

proc deck::write_part {dir part header netlist writes options} {
    variable root
    variable conversions
    variable period
    variable vref
    variable cosim_delay
    foreach name {SIGNOFF_VREF SIGNOFF_CORNER PDK_ROOT} {
        if {![info exists ::env($name)]} { error "$name is not set" }
    }
    set vref $::env(SIGNOFF_VREF)
    file mkdir $dir
    write_spiceinit $dir
    write_vector [file join $dir writes.vec] $writes

    set file [open [file join $root benches converter.sp]]
    set bench [read $file]
    close $file
    set bench [routed_outputs $bench [file join $root flow port_delays.txt] $::env(SIGNOFF_CORNER)]
    set bench [routed_inputs $bench [file join $root flow port_delays.txt] $::env(SIGNOFF_CORNER)]
    # the last code is read 80 ns after its sample, which the routed track edge delays by up to 1.5 ns
    set stop [expr {40e-9 + ($conversions - 1) * $period + 90e-9}]

    set file [open [file join $dir converter.sp] w]
    puts $file "converter pass\n.include $header\n.include $netlist\n.include $root/spice/adc_top.spice\n"
    puts $file $bench
    puts $file ".model sar d_cosim(simulation=\"$root/build/cosim/sar_ctrl_cosim.so\" delay=[format %.4g $cosim_delay])"
    puts $file [level_sources $part]
    puts $file "a_cfg \[cfg_we cfg_addr4 cfg_addr3 cfg_addr2 cfg_addr1 cfg_addr0 cfg_data7 cfg_data6 cfg_data5 cfg_data4 cfg_data3 cfg_data2 cfg_data1 cfg_data0\] host"
    puts $file ".model host d_source(input_file=\"writes.vec\")"
    puts $file ".options $options"
    puts $file ".tran 0.1n [format %.4g $stop] 0 1n uic"
    puts $file [measurements]
    puts $file ".end"
    close $file
}

# per-conversion records: sample time, coarse code, fine decisions, code, reservoir
# (as offsets from vref) at the sample, after apply and at the end, and the top-plate
# difference before and after the last fine step. The top plates are read 0.1 ns ahead of the
# last fine raise's input edge and 0.1 ns ahead of the final strobe, because the routed strobe
# and track edges differ by up to 0.9 ns and a reading after a strobe catches its kickback. The
# reading before the raise comes after the previous comparison's reset: at the slow corner the
# step before still settles at that comparison's strobe, and the reset leaves up to 0.7 mV on
# the top plates, neither of which belongs to the last step.
proc deck::measurements {} {
    variable conversions
    variable vref
    return [string map [list @N@ $conversions @VREF@ $vref] {.control
save v(track) v(clk_cmp) v(code) v(coarse) v(fine_n) v(fine_p) v(fine_last) v(xadc.vres) v(xadc.top_p) v(xadc.top_n) i(vdd_src) i(vref_src)
run
let k = 0
while k < @N@
  let edge = k + 1
  meas tran ts when v(track)=0.6 fall=$&edge
  let t1 = ts + 4.5n
  let t2 = ts + 29.8n
  let t3 = ts + 69.8n
  let from4 = ts + 61n
  let from5 = ts + 66n
  meas tran raise4 when v(fine_last)=0.5 rise=1 td=$&from4
  meas tran strobe5 when v(clk_cmp)=0.6 rise=1 td=$&from5
  let t4 = raise4 - 0.1n
  let t5 = strobe5 - 0.1n
  let t6 = ts + 80n
  meas tran vs find v(xadc.vres) at=$&t1
  meas tran va find v(xadc.vres) at=$&t2
  meas tran ve find v(xadc.vres) at=$&t3
  meas tran pb find v(xadc.top_p) at=$&t4
  meas tran nb find v(xadc.top_n) at=$&t4
  meas tran pa find v(xadc.top_p) at=$&t5
  meas tran na find v(xadc.top_n) at=$&t5
  meas tran cc find v(coarse) at=$&t5
  meas tran fn find v(fine_n) at=$&t5
  meas tran fp find v(fine_p) at=$&t5
  meas tran dc find v(code) at=$&t6
  let dvs = vs - @VREF@
  let dva = va - @VREF@
  let dve = ve - @VREF@
  let rb = pb - nb
  let ra = pa - na
  echo "$&k $&ts $&cc $&fn $&fp $&dc $&dvs $&dva $&dve $&rb $&ra" >> conversions.txt
  let k = k + 1
end
meas tran tfirst when v(track)=0.6 fall=3
meas tran tlast when v(track)=0.6 fall=@N@
meas tran idd avg i(vdd_src) from=$&tfirst to=$&tlast
meas tran iref avg i(vref_src) from=$&tfirst to=$&tlast
let idd_ua = -idd * 1e6
let iref_ua = -iref * 1e6
echo "$&idd_ua $&iref_ua" > supply.txt
.endc}]
}

# run written passes, every part of every pass side by side; the records must all be there
proc deck::run {args} {
    variable parts
    set jobs {}
    foreach dir $args {
        file delete -force [file join $dir conversions.txt] [file join $dir supply.txt]
        for {set part 0} {$part < $parts} {incr part} {
            set part_dir [file join $dir part_$part]
            file delete -force [file join $part_dir conversions.txt] [file join $part_dir supply.txt]
            lappend jobs "(cd '$part_dir' && ngspice -b converter.sp > ngspice.log 2>&1) &"
        }
    }
    catch {exec sh -c "[join $jobs " "] wait"}
    return [lmap dir $args { checked $dir }]
}

# a finished part: its records exist and its log shows no failure
proc deck::checked_part {dir} {
    if {![file exists [file join $dir conversions.txt]] || ![file exists [file join $dir supply.txt]]} {
        error "converter pass in $dir wrote no records, see [file join $dir ngspice.log]"
    }
    if {[catch {exec grep -E "^Error|simulation interrupted|Transient solution failed|timestep too small" [file join $dir ngspice.log]} found] == 0} {
        error "converter pass in $dir reports: $found"
    }
}

# a finished pass: its parts' records in one file, the first part's warm-up ahead of all levels,
# and the supply currents averaged over the parts
proc deck::checked {dir} {
    variable parts
    variable warmup
    variable conversions
    set rows {}
    set supplies {}
    for {set part 0} {$part < $parts} {incr part} {
        set part_dir [file join $dir part_$part]
        checked_part $part_dir
        set file [open [file join $part_dir conversions.txt]]
        set part_rows [split [string trim [read $file]] \n]
        close $file
        if {[llength $part_rows] != $conversions} {
            error "converter pass in $part_dir has [llength $part_rows] conversions, $conversions expected"
        }
        lappend rows {*}[lrange $part_rows [expr {$part == 0 ? 0 : $warmup}] end]
        set file [open [file join $part_dir supply.txt]]
        lappend supplies [string trim [read $file]]
        close $file
    }
    set file [open [file join $dir conversions.txt] w]
    set k 0
    foreach row $rows {
        puts $file [lreplace $row 0 0 $k]
        incr k
    }
    close $file
    set file [open [file join $dir supply.txt] w]
    puts $file [average_columns $supplies]
    close $file
    return [file join $dir conversions.txt]
}

# mean of each column over rows of numbers
proc deck::average_columns {rows} {
    set sums {}
    foreach row $rows {
        if {[llength $row] == 0 || ([llength $sums] > 0 && [llength $row] != [llength $sums])} {
            error "garbled supply row '$row'"
        }
        if {[llength $sums] == 0} { set sums [lrepeat [llength $row] 0.0] }
        set sums [lmap sum $sums value $row {
            if {![string is double -strict $value]} { error "garbled supply value '$value'" }
            expr {$sum + $value}
        }]
    }
    if {[llength $rows] == 0} { error "no supply rows" }
    return [lmap sum $sums { expr {$sum / [llength $rows]} }]
}

# the cells' netlist with each subcircuit's parallel unit capacitors (same two nets, same size)
# as one instance of their count, which gives the same circuit with a fraction of the kit's
# internal nodes; a header with the capacitors' mismatch keeps every unit, because each draws its
# own deviation. Returns the netlist to simulate.
proc deck::merged_netlist {netlist header target} {
    set file [open $header]
    set text [read $file]
    close $file
    if {[regexp -line {^\.lib\s+\S*cornerCAP\.lib\s+\S*mismatch} $text]} { return $netlist }

    set file [open $netlist]
    set lines [split [read $file] \n]
    close $file
    set result {}
    set groups [dict create]
    foreach line $lines {
        # a schematic writes w, l and m=1, an extraction l and w alone
        if {[regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+cap_cmim((?:\s+[wlm]=\S+)+)\s*$} $line -> name plus minus parameters]
                && [regexp {\mw=(\S+)} $parameters -> w] && [regexp {\ml=(\S+)} $parameters -> l]
                && [llength $parameters] == 2 + [regexp {\mm=1\M} $parameters]} {
            set key [list $plus $minus w=$w l=$l]
            if {[dict exists $groups $key]} {
                dict set groups $key count [expr {[dict get $groups $key count] + 1}]
            } else {
                dict set groups $key [dict create name $name count 1]
            }
            continue
        }
        if {[regexp -nocase {^\.ends\M} $line]} {
            dict for {key group} $groups {
                lappend result "[dict get $group name] [join [lrange $key 0 1]] cap_cmim [join [lrange $key 2 3]] m=[dict get $group count]"
            }
            set groups [dict create]
        }
        lappend result $line
    }
    if {[dict size $groups] > 0} { error "unit capacitors outside a subcircuit in $netlist" }
    set file [open $target w]
    puts -nonewline $file [join $result \n]
    close $file
    return $target
}
