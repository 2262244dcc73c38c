package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. .. model characterise.tcl]

set dir [makeDirectory characterise_cases]
proc write_case {name text} {
    global dir
    set file [open $dir/$name w]
    puts $file $text
    close $file
    return $dir/$name
}

# corner header

test corner_signoff {a header with one .param a line} -body {
    set values [params::corner ".temp -40\n.param vdd=1.08\n.param vref=0.9\n.param vcm=0.6"]
    list [dict get $values temperature] [dict get $values vdd] [dict get $values vref]
} -result {-40.0 1.08 0.9}

test corner_hand {a hand-run header with the parameters on one line} -body {
    set values [params::corner "* typ\n.temp 27\n.param vdd=1.2 vref=0.9 vcm=0.6"]
    list [dict get $values temperature] [dict get $values vdd] [dict get $values vcm]
} -result {27.0 1.2 0.6}

test corner_missing {a header without vref fails} -body {
    params::corner ".temp 27\n.param vdd=1.2 vcm=0.6"
} -returnCodes error -result {the header sets no vref}

test corner_garbled {a garbled temperature fails} -body {
    params::corner ".temp hot\n.param vdd=1.2 vref=0.9 vcm=0.6"
} -returnCodes error -match glob -result {*not a number*}

# capacitances and drops

test capacitances {capacitance lines by name} -body {
    set values [params::capacitances "noise\ncapacitance mim0 2.18e-15\ncapacitance wire 1.1e-15"]
    list [dict get $values mim0] [dict get $values wire]
} -result {2.18e-15 1.1e-15}

test capacitance_garbled {a garbled capacitance fails} -body {
    params::capacitances "capacitance mim0 2.18f"
} -returnCodes error -match glob -result {*not a number*}

test capacitance_negative {a negative capacitance fails} -body {
    params::capacitances "capacitance top -1e-15"
} -returnCodes error -result {capacitance top is -1e-15}

test frames {frames in order with their drops} -body {
    set rows [params::frames "frame 1 0.901 0.028 0.0001\nframe 2 0.901 0.051 0.0024" 2]
    list [lindex $rows 1 2] [lindex $rows 1 3]
} -result {0.051 0.0024}

test frames_short {a drops run with a frame missing fails} -body {
    params::frames "frame 1 0.901 0.028 0.0001" 2
} -returnCodes error -result {drops run has 1 frames, 2 expected}

test frames_garbled {a garbled drop fails} -body {
    params::frames "frame 1 0.901 nan 0.0001" 1
} -returnCodes error -match glob -result {*not a number*}

test frames_no_fine {a frame line without its fine drop fails} -body {
    params::frames "frame 1 0.901 0.028" 1
} -returnCodes error -match glob -result {garbled frame line*}

# fine drivers

set drivers_log {}
foreach segments {low raised} scale {1.0 0.8} {
    append drivers_log "driver $segments quiet 2.0e-20 0.845\n"
    foreach b {0 1 2 3 4 5 6} charge {3.85e-15 5.80e-15 9.66e-15 9.66e-15 2.73e-14 4.32e-14 7.35e-14} {
        append drivers_log "driver $segments $b [expr {$scale * $charge}] 0.845\n"
    }
}
set fine_caps {2.2e-15 4.4e-15 8.8e-15 8.8e-15 17.6e-15 35.2e-15 70.4e-15}

test drivers_read {charge and vres of each window by segments and name} -body {
    set drivers [params::drivers $drivers_log]
    list [dict get $drivers low 6] [dict get $drivers raised 6] [dict get $drivers low quiet] [dict size [dict get $drivers raised]]
} -result {{7.35e-14 0.845} {5.88e-14 0.845} {2e-20 0.845} 8}

test drivers_missing {a run without the raise of bit 4 with raised segments fails} -body {
    params::drivers [regsub -line {^driver raised 4 .*$} $drivers_log ""]
} -returnCodes error -result {the drivers run gives no driver 4 with the segments raised}

test drivers_garbled {a garbled charge fails} -body {
    params::drivers [regsub -line {^driver low 2 \S+} $drivers_log "driver low 2 nan"]
} -returnCodes error -match glob -result {*not a number*}

test drivers_twice {a bit measured twice fails} -body {
    params::drivers "${drivers_log}driver low 3 9.0e-15 0.845"
} -returnCodes error -result {driver 3 twice with the segments low}

test driver_charges_known {the raise's charge less the capacitor's, bit by bit, at both segment states} -body {
    set charges [characterise::driver_charges [params::drivers $drivers_log] $fine_caps]
    list [format %.4e [dict get $charges driver_q_0]] [format %.4e [dict get $charges driver_q_6]] \
        [format %.4e [dict get $charges driver_q_raised_6]] [dict size $charges]
} -result {1.9910e-15 1.4012e-14 -6.8802e-16 14}

test driver_charges_quiet {charge drawn without a raise fails} -body {
    characterise::driver_charges [params::drivers [string map {"raised quiet 2.0e-20" "raised quiet 5.0e-16"} $drivers_log]] $fine_caps
} -returnCodes error -match glob -result {vres delivered 5e-16 C without a raise with the segments raised}

test driver_charges_leakage {the quiet window's charge is taken off every raise} -body {
    set charges [characterise::driver_charges [params::drivers [string map {"low quiet 2.0e-20" "low quiet 1.0e-16"} $drivers_log]] $fine_caps]
    format %.4e [dict get $charges driver_q_0]
} -result 1.8910e-15

test driver_charges_sign {a raise that returns charge to vres fails} -body {
    characterise::driver_charges [params::drivers [regsub -line {^driver low 5 } $drivers_log "driver low 5 -"]] $fine_caps
} -returnCodes error -match glob -result {*over the raise of fine bit 5 with the segments low}

test drivers_deck_windows {bit 3 rises at 23 and 73 ns and is integrated over the 5 ns from 0.5 ns before} -body {
    set deck [blocks::drivers_deck header.spice cells.spice 0.89 0.845]
    list [regexp {vfine3 fine\[3\] 0 pwl\(0 0 2\.30000e-08 0 2\.31000e-08 \{vdd\} 4\.30000e-08 \{vdd\} 4\.31000e-08 0 7\.30000e-08 0 7\.31000e-08 \{vdd\}\)} $deck] \
        [regexp {integ i\(vres_src\) from=2\.25000e-08 to=2\.75000e-08\nmeas tran v find v\(vres\) at=2\.75000e-08\nlet drawn = -q\necho "driver low 3 } $deck] \
        [regexp {integ i\(vres_src\) from=7\.25000e-08 to=7\.75000e-08\n[^\n]*\n[^\n]*\necho "driver raised 3 } $deck] \
        [regexp {integ i\(vres_src\) from=5\.25000e-08 to=5\.75000e-08\n[^\n]*\n[^\n]*\necho "driver raised quiet } $deck] \
        [regexp {vseg seg 0 pwl\(0 0 4\.80000e-08 0 4\.81000e-08 \{vdd\}\)} $deck] [regexp {vres_src vres 0 0\.845} $deck]
} -result {1 1 1 1 1 1}

test coupling_between {extracted capacitors between two nets in either order, wire loads and units left out} -body {
    set elements {{Cw1 bs[0] top 6.7e-15} {Cw2 top bs[0] 0.3f} {Cw3 bs[0] vss 2e-15} {XCw4 top bs[0] cparasitic C=1f}
        {XC5 top bs[0] cap_cmim w=1e-6 l=1e-6}}
    list [format %.2e [characterise::coupling_between $elements top {bs[0]}]] [characterise::coupling_between $elements top {bs[1]}]
} -result {7.00e-15 0.0}

test range_bottoms {bottom plates switched from the boosted gate, each once} -body {
    netlist::range_bottoms {{XMNsw[1] bs[13] gate vin vss sg13_lv_nmos w=1u} {XMNsw[0] bs[14] gate vin vss sg13_lv_nmos w=1u}
        {XMNsw16 bf[5] gate vin vss sg13_lv_nmos w=0.5u} {XMNo[0] bs[0] dn[0] vss vss sg13_lv_nmos w=1u}
        {XMPx bs[1] gate vres vdda sg13_lv_pmos w=1u} {XMNsw[2] bs[13] gate vin vss sg13_lv_nmos w=1u}}
} -result {{bs[13]} {bs[14]} {bf[5]}}

# comparator

set comparator_log {
noise_density l 3.0e-09
noise_density h 4.0e-09
integration l 1.0e-10
integration h 1.0e-10
decision l 2 5.0e-10 1
decision l 3 5.2e-10 1
decision l 4 5.0e-10 1
decision l 5 5.0e-10 1
decision l 6 5.0e-10 1
decision h 2 5.0e-10 1
decision h 3 5.0e-10 1
decision h 4 6.0e-10 1
decision h 5 5.0e-10 1
decision h 6 5.0e-10 1
threshold 0.89 0 0.0006 -0.0006 0.0001
}

test noise_known {3 nV/rtHz over 100 ps gives 212 uV} -body {
    format %.1f [expr {1e6 * [params::comparator_noise 3e-9 1e-10]}]
} -result 212.1

test comparator_figures {worst noise and delay, offset and code 0 threshold of the search} -body {
    set figures [params::comparator $comparator_log]
    list [format %.1f [expr {1e6 * [dict get $figures noise]}]] [format %.2f [expr {1e12 * [dict get $figures delay]}]] \
        [format %.1f [expr {1e6 * [dict get $figures offset]}]] [format %.1f [expr {1e6 * [dict get $figures threshold]}]] \
        [lindex [dict get $figures searches] 0 2]
} -result {282.8 600.00 100.0 600.0 -0.0006}

test comparator_worst_other_end {the worse noise is found at either end} -body {
    set log [string map {"noise_density l 3.0e-09" "noise_density l 5.0e-09"} $comparator_log]
    format %.1f [expr {1e6 * [dict get [params::comparator $log] noise]}]
} -result 353.6

test comparator_wrong {a wrong decision fails} -body {
    params::comparator [string map {"decision h 5 5.0e-10 1" "decision h 5 5.0e-10 0"} $comparator_log]
} -returnCodes error -match glob -result {*wrong way*}

test comparator_search {a search whose ends decided the same way fails} -body {
    params::comparator [string map {"threshold 0.89 0" "threshold 0.89 1"} $comparator_log]
} -returnCodes error -match glob -result {*same way*}

test comparator_two_searches {a run with a second search fails} -body {
    params::comparator "$comparator_log\nthreshold 0.92 0 0.0004 -0.0004 0.0003"
} -returnCodes error -match glob -result {*2 threshold searches, 1 expected}

test comparator_missing {a run without integration times fails} -body {
    params::comparator [string map {"integration h 1.0e-10" ""} $comparator_log]
} -returnCodes error -match glob -result {*noise of common mode h*}

test worst_both_orders {the worst of two is the larger in either order} -body {
    list [params::worst {1.0 2.0}] [params::worst {2.0 1.0}]
} -result {2.0 2.0}

# coarse thresholds

set coarse_log {}
for {set i 0} {$i < 15} {incr i} { append coarse_log "coarse_threshold_error_lsb_k$i = [expr {$i == 0 ? -2.0 : 0.5}]\n" }
append coarse_log "coarse_thresholds_failed = 0\n"

test coarse_known {thresholds are 64 lsb steps plus the error} -body {
    set thresholds [params::coarse_thresholds $coarse_log 1.832e-3]
    list [format %.6f [lindex $thresholds 0]] [format %.6f [lindex $thresholds 7]] [format %.6f [lindex $thresholds 14]]
} -result {-0.824400 0.000916 0.821652}

test coarse_missing {a threshold the bench did not bracket fails} -body {
    params::coarse_thresholds [string map {"coarse_threshold_error_lsb_k3 = 0.5" "threshold k3 failed: no flip within 40 lsb"} $coarse_log] 1.832e-3
} -returnCodes error -result {coarse bench gives no threshold k3}

test coarse_failed {a failed count fails} -body {
    params::coarse_thresholds [string map {"failed = 0" "failed = 1"} $coarse_log] 1.832e-3
} -returnCodes error -match glob -result {*failed 1 thresholds*}

# comparator deck

test comparator_vres_last {the loaded case starts its reservoirs at the given level} -body {
    file mkdir $dir/comparator
    blocks::comparator_files h.spice n.spice $root $dir/comparator 0.842
    set loaded [blocks::read_text $dir/comparator/loaded.cir]
    list [regexp -line {^\.param vres_last=0\.842$} $loaded] [regexp {vres_last=0\.873} $loaded] [file exists $dir/comparator/run.sp]
} -result {1 0 1}

# coarse deck

set coarse_bench [blocks::read_text [file join $root benches blocks coarse_thresholds.sp]]

test coarse_deck_undecided {an undecided probe keeps the read time as its split and counts by its sign} -body {
    set deck [characterise::coarse_deck $coarse_bench h.spice n.spice]
    list [regexp {let split = tread - tclk\n    if latmax ge half\n      meas tran split when latsize=\$&half td=\$&tclk cross=1\n    end} $deck] \
        [regexp {meas tran latmax max latsize from=\$&tclk to=\$&tread} $deck] [regexp {abs\(lat\) lt 10m} $deck] \
        [regexp {abs\(lat\) lt half} $deck] [regexp {let tread = tclk \+ 2\.3n} $deck]
} -result {1 1 1 0 1}

test coarse_deck_no_split {a bench without the latch's split time fails} -body {
    characterise::coarse_deck [regsub -line {^    meas tran split .*$} $coarse_bench ""] h.spice n.spice
} -returnCodes error -result {the coarse bench times no split of its latch}

# switch tracking

test tracking_known {a known cubic and delay are recovered} -body {
    set samples {}
    set k 0
    foreach x {-0.9 -0.7 -0.4 -0.1 0.0 0.2 0.5 0.8 0.9} slope {20e6 -25e6 27e6 -27e6 27e6 -26e6 24e6 -15e6 10e6} {
        lappend samples [list $k $x [expr {-0.002 + 0.988 * $x + 0.003 * $x * $x - 0.0005 * $x ** 3 - 8e-12 * $slope}] $slope]
        incr k
    }
    set fit [params::tracking $samples]
    list {*}[lmap a [lrange $fit 0 3] { format %.5f $a }] [format %.2f [expr {1e12 * [lindex $fit 4]}]]
} -result {-0.00200 0.98800 0.00300 -0.00050 8.00}

test tracking_residual {one sample 1 mV off a fit of four leaves 0.5 mV rms} -body {
    set samples {{0 -0.5 -0.5 1e7} {1 0.0 0.001 -1e7} {2 0.5 0.5 1e7} {3 0.8 0.8 -1e7}}
    format %.4f [expr {1e3 * [params::tracking_residual $samples {0.0 1.0 0.0 0.0 0.0}]}]
} -result 0.5000

test tracking_garbled {a garbled sample fails} -body {
    params::tracking [lrepeat 8 {3 0.5 -nan 1e7}]
} -returnCodes error -match glob -result {*not a number*}

test tracking_short {a sample without its slope fails} -body {
    params::tracking [lrepeat 8 {3 0.5 0.49}]
} -returnCodes error -match glob -result {garbled switch sample*}

# range bottom plates

test range_samples_known {each side's weighted mean bottom plate less vcm against its half of the input} -body {
    set log "range 4 p bs\[14\] 1.00\nrange 4 n bs\[14\] 0.12\nrange 4 p bf\[5\] 1.08\nrange 4 n bf\[5\] 0.20"
    set rows [params::range_samples $log {{4 0.9 0.89 2e7}} [dict create {bs[14]} 3 {bf[5]} 1] 0.6]
    lmap row $rows { lmap value $row { format %.4g $value } }
} -result {{4 0.45 0.42 1e+07} {4 -0.45 -0.46 -1e+07}}

test range_samples_missing {a sample without one side's bottom plate fails} -body {
    params::range_samples "range 4 p bs\[14\] 1.00" {{4 0.9 0.89 2e7}} [dict create {bs[14]} 32] 0.6
} -returnCodes error -result {no held bs[14] on side n at sample 4}

test range_samples_garbled {a garbled bottom plate fails} -body {
    params::range_samples "range 4 p bs\[14\] 1.0f\nrange 4 n bs\[14\] 0.1" {{4 0.9 0.89 2e7}} [dict create {bs[14]} 32] 0.6
} -returnCodes error -match glob -result {*not a number*}

test range_reads {the switch deck reads every range bottom plate of both sides after each sample} -body {
    set deck [blocks::with_range_reads "save v(top_p) v(top_n)\n  echo \"sample \$&k \$&x \$&y \$&slope\"\n  let k = k + 1" {{bs[14]} {bf[5]}}]
    list [regexp {save v\(top_p\) v\(top_n\) v\(xdac_p\.bs\[14\]\) v\(xdac_n\.bs\[14\]\) v\(xdac_p\.bf\[5\]\) v\(xdac_n\.bf\[5\]\)} $deck] \
        [regexp {slope"\n  meas tran held find v\(xdac_p\.bs\[14\]\) at=\$&tread\n  echo "range \$&k p bs\[14\] \$&held"} $deck] \
        [regexp -all {meas tran held} $deck]
} -result {1 1 4}

test range_reads_no_samples {a switch deck without its sample lines fails} -body {
    blocks::with_range_reads "save v(top_p) v(top_n)" {{bs[14]}}
} -returnCodes error -result {the switch deck echoes no samples}

# parameter file

test file_round_trip {every key written is read back} -body {
    set values [dict create]
    foreach key $params::keys { dict set values $key 1.5e-15 }
    params::write $dir/params.txt $values {"a comment"}
    dict size [params::read $dir/params.txt]
} -result [llength $params::keys]

test file_missing_key {a value missing for the writer fails} -body {
    params::write $dir/short.txt [dict create vref 0.9] {}
} -returnCodes error -result {no value for vdd}

test file_reader_missing {a file without one key fails the reader} -body {
    set path [write_case cut.txt [join [lmap key [lrange $params::keys 0 end-1] { string cat "$key = 1" }] \n]]
    params::read $path
} -returnCodes error -match glob -result {*has no range_a3}

test file_reader_garbled {an unparsed line fails the reader} -body {
    params::read [write_case garbled.txt "vref 0.9"]
} -returnCodes error -match glob -result {unparsed line*}

# netlists and decks

test coarse_path {code 10 raises csw5, then csw1, then csw3} -body {
    list [blocks::coarse_switches 10 3] [blocks::coarse_switches 5 3]
} -result {{5 1 3} {2 4 0}}

test segments {code 3 raises three n segments and twelve p segments} -body {
    list [tcl::mathop::+ {*}[blocks::segments 3 n]] [tcl::mathop::+ {*}[blocks::segments 3 p]] [lindex [blocks::segments 3 n] 2] [lindex [blocks::segments 3 p] 12]
} -result {3 12 1 0}

test bin_centre {code 0 sits 7.5 steps of 64 design lsb below zero} -body {
    list [format %.1f [expr {1e3 * [blocks::bin_centre 0]}]] [format %.1f [expr {1e3 * [blocks::bin_centre 15]}]]
} -result {-914.5 914.5}

test pwl_edges {each change starts at its time and takes one edge} -body {
    blocks::pwl v1 n {0 0 1e-8 1 2e-8 1 3e-8 0}
} -result {v1 n 0 pwl(0 0 1.00000e-08 0 1.01000e-08 1 3.00000e-08 1 3.01000e-08 0)}

test mim_between {units between two nets in either order} -body {
    set elements {{XC1 top bs[0] cap_cmim w=1e-6 l=1e-6} {XC2 bs[0] top cap_cmim w=2e-6 l=2e-6} {XC3 top vss cap_cmim w=1e-6 l=1e-6}}
    lassign [characterise::mim_between $elements top {bs[0]} {{1e-6 1e-6} {2e-6 2e-6}} {mim0 1e-15 mim1 4e-15}] count cap
    list $count [format %.2e $cap]
} -result {2 5.00e-15}

test drops_known {cleared drops by code, aux bits over their own code and fine bits} -body {
    set rows {{1 0.901 0.0281 0.0021} {2 0.901 0.0502 0.0} {3 0.901 0.0518 0.0} {4 0.901 0.0657 0.0}}
    set result [characterise::drops {{0 0 3} {7 0} {7 1} {7 64}} $rows]
    list [dict get $result drop_cleared_v_0] [format %.4f [dict get $result drop_aux_v_0]] [format %.4f [dict get $result drop_aux_v_6]] \
        [dict get $result drop_fine_v_3] [dict exists $result drop_fine_v_0]
} -result {0.0281 0.0016 0.0155 0.0021 0}

test drops_order {an aux frame before its code's cleared frame fails} -body {
    characterise::drops {{7 2} {7 0}} {{1 0.901 0.052 0.0} {2 0.901 0.050 0.0}}
} -returnCodes error -match glob -result {*before the code's cleared frame}

test drops_fine_with_aux {a fine bit in a frame with an aux entry fails} -body {
    characterise::drops {{7 0} {7 2 1}} {{1 0.901 0.050 0.0} {2 0.901 0.052 0.002}}
} -returnCodes error -match glob -result {fine bit 1 is raised in a frame with aux entry 2}

proc full_drops {} {
    set drops [dict create]
    for {set c 0} {$c < 8} {incr c} { dict set drops drop_cleared_v_$c [expr {0.028 + 0.003 * $c}] }
    for {set b 0} {$b < 7} {incr b} { dict set drops drop_aux_v_$b 0.0016; dict set drops drop_fine_v_$b 0.0016 }
    return $drops
}

test mirrored_known {code 15 - c takes the drop of code c} -body {
    set drops [characterise::mirrored [full_drops]]
    list [dict get $drops drop_cleared_v_15] [dict get $drops drop_cleared_v_8] [dict get $drops drop_cleared_v_0] [dict size $drops]
} -result {0.028 0.049 0.028 30}

test mirrored_missing_code {drops without code 3 fail} -body {
    characterise::mirrored [dict remove [full_drops] drop_cleared_v_3]
} -returnCodes error -result {the drops runs give no code 3}

test mirrored_missing_fine {drops without fine bit 6 fail} -body {
    characterise::mirrored [dict remove [full_drops] drop_fine_v_6]
} -returnCodes error -result {the drops runs give no fine bit 6}

test log_error {a run whose log holds an ngspice error fails} -body {
    file mkdir $dir/failed
    write_case failed/run.log "frame 1 0.9 0.02 0.0\nError: measure vs : no such vector"
    characterise::log $dir/failed
} -returnCodes error -match glob -result {ngspice in*}

test log_measure {a run with a failed measure fails} -body {
    file mkdir $dir/measure
    write_case measure/run.log "meas tran tout when dout=0 td=1e-9 cross=1 failed!"
    characterise::log $dir/measure
} -returnCodes error -match glob -result {ngspice in*}

test log_clean {a clean log passes} -body {
    file mkdir $dir/clean
    write_case clean/run.log "coarse_dac_error_lsb_k0 = -0.57\nframe 1 0.9 0.02"
    characterise::log $dir/clean
} -match glob -result {*frame 1 0.9 0.02*}

test log_timestep {a run stopped on its time step fails} -body {
    file mkdir $dir/stopped
    write_case stopped/run.log "doAnalyses: TRAN:  Timestep too small; time = 1e-8"
    characterise::log $dir/stopped
} -returnCodes error -match glob -result {ngspice in*}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
