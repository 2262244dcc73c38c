# logic bench: sar_ctrl around the model in Verilator, then the reset test in Icarus
source [file join [file dirname [info script]] .. model model.tcl]

if {![info exists env(SIGNOFF_DIR)]} { puts stderr "SIGNOFF_DIR is not set"; exit 2 }
set dir [file join $env(SIGNOFF_DIR) logic]
file mkdir $dir

# nominal capacitances, an ideal switch, reservoir and comparator, and coarse thresholds
# 20 lsb off the main dac's in turn, so that the redundant steps are exercised
set unit 2.186e-15
set sampled [expr {436 * $unit + 60e-15}]
set lsb [expr {$unit * 0.9 / $sampled}]
set lines [list "vref = 0.9" "vdd = 1.2" "temperature = 27" "unit_f = $unit" \
    "dummy_f = $unit" "top_parasitic_f = 60e-15" "range_f = [expr {112 * $unit}]" "reservoir_f = 16e-12" "comparator_noise_v = 0" \
    "comparator_offset_v = 0" "comparator_threshold_v = 0" "comparator_delay_s = 0.4e-9" \
    "switch_a0 = 0" "switch_a1 = 1" "switch_a2 = 0" "switch_a3 = 0" "range_a0 = 0" "range_a1 = 1" "range_a2 = 0" "range_a3 = 0"]
foreach units {1 2 4 4 8 16 32} i {0 1 2 3 4 5 6} {
    lappend lines "fine_f_$i = [expr {$units * $unit}]" "aux_f_$i = [expr {(1 << $i) * $unit}]" "drop_aux_v_$i = [expr {(1 << $i) * 0.25e-3}]" \
        "driver_q_$i = 0" "driver_q_raised_$i = 0"
}
for {set c 0} {$c < 16} {incr c} { lappend lines "drop_cleared_v_$c = 0.04" }
for {set i 0} {$i < 15} {incr i} { lappend lines "segment_f_$i = [expr {32 * $unit}]" }
for {set k 0} {$k < 15} {incr k} {
    lappend lines "coarse_threshold_v_$k = [expr {(64 * ($k + 1) - 512 + ($k % 2 ? 20 : -20)) * $lsb}]"
}
model::write_lines [file join $dir params.txt] $lines

if {[catch {
    set binary [model::build [file join $dir obj] logic_tb]
    exec $binary +params=[file join $dir params.txt] +vcm=0.6 +recharge_tau=$model::recharge_tau \
        +noise_off +ideal_switch +ideal_reservoir > [file join $dir run.log] 2>@1
} message]} {
    puts stderr "logic bench failed: $message"
    exit 1
}
set file [open [file join $dir run.log]]
set log [read $file]
close $file
if {![regexp -line {^failures = (\d+)$} $log -> failures] || ![regexp -line {^checks = (\d+)$} $log -> checks]} {
    puts stderr "the logic bench ended without its count:\n$log"
    exit 1
}
foreach line [lsearch -all -inline [split $log \n] FAIL*] { puts $line }
puts "checks = $checks"
puts "failures = $failures"

# reset test in icarus
set reset [file join $model::root tests logic reset.tcl]
if {![file exists $reset]} {
    puts stderr "no reset test at tests/logic/reset.tcl"
    exit 1
}
if {[catch {exec tclsh $reset 2>@1} output]} {
    puts stderr "reset test failed: $output"
    exit 1
}
if {![regexp -line {^reset_unknowns = (\d+)$} $output -> unknowns]} {
    puts stderr "the reset test printed no reset_unknowns:\n$output"
    exit 1
}
puts "reset_unknowns = $unknowns"
