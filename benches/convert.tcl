# convert bench: trim at this corner, then the 16 levels with the trimmed tables
source [file join [file dirname [info script]] .. tools trim_table.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VREF SIGNOFF_CORNER SIGNOFF_VCM} {
    if {![info exists env($name)]} { puts stderr "$name is not set"; exit 2 }
}
set dir $env(SIGNOFF_DIR)
# halving this reltol moves the trimmed spread by less than 0.05 mV (make reltol)
set options "method=gear reltol=1e-3"

# the model's parameters at this corner, characterised beside the trim's passes; the model
# bench at the same corner of the same run shares them
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model model.tcl]
lassign [model::characterisation $dir $env(SIGNOFF_CORNER) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)] shared characterised
file delete -force [file join $dir characterise.status]
exec sh -c "tclsh '$root/tools/once.tcl' '$shared' -- tclsh '$root/model/characterise.tcl' '$env(SIGNOFF_CORNER)' '$characterised' > '$dir/characterise.log' 2>&1; echo \$? > '$dir/characterise.status'" &

# the passes simulate each group of parallel unit capacitors as one instance
set netlist [deck::merged_netlist $env(SIGNOFF_NETLIST) $env(SIGNOFF_HEADER) [file join $dir cells_merged.spice]]
if {[catch {trim::run $dir $env(SIGNOFF_HEADER) $netlist $options} result]} {
    puts stderr "trim failed: $result"
    exit 1
}
lassign $result pass_dir entries gains cleared predicted predicted_spread misfit
set records [trim::read_pass [file join $pass_dir conversions.txt]]

# reservoir after apply, trimmed and untrimmed
set applied [lmap r $records { dict get $r vres_apply }]
set untrimmed [lmap r $cleared { dict get $r vres_apply }]

# codes against the input levels in volts
set levels [lmap x [lrange [deck::levels] $deck::warmup end] { expr {$x * $deck::lsb} }]
set codes [lmap r $records { expr {int(round([dict get $r dout]))} }]

# fractional codes and the final residue, both in units of the last fine step
set fractional {}
set residues {}
foreach r $records {
    set c [expr {int(round([dict get $r coarse]))}]
    set fine_n [expr {int(round([dict get $r fine_n]))}]
    set decisions [lmap b {6 5 4 3 2 1 0} { expr {($fine_n >> $b) & 1} }]
    set unit [expr {([dict get $r residue_before] - [dict get $r residue_after]) * ([lindex $decisions end] ? 1 : -1)}]
    if {$unit <= 0} { puts stderr "last fine step moved the top plates the wrong way: $r"; exit 1 }
    set residue [expr {[dict get $r residue_after] / $unit}]
    lappend fractional [measure::fractional_code $c $decisions $residue [lindex $gains $c]]
    lappend residues $residue
}

# first coarse decisions that turned over the coarse comparator's held output, each part from
# its own records, warm-up included
set flips 0
for {set part 0} {$part < $deck::parts} {incr part} {
    set part_codes [lmap r [trim::read_rows [file join $pass_dir part_$part conversions.txt]] { expr {int(round([dict get $r coarse]))} }]
    incr flips [measure::coarse_flips $part_codes $deck::warmup]
}

# trim's prediction against the final pass, level by level
set drops [lmap r $records { expr {[dict get $r vres_start] - [dict get $r vres_apply]} }]
set expected [lmap r $records { lindex $predicted [expr {int(round([dict get $r coarse]))}] }]
set prediction_error [measure::worst_difference $expected $drops]

# supplies over the measured conversions
set file [open [file join $pass_dir supply.txt]]
lassign [read $file] idd_ua iref_ua
close $file
set power [expr {$env(SIGNOFF_VDD) * $idd_ua + $env(SIGNOFF_VREF) * $iref_ua}]

# the model on the same levels with its noise off, on the converter's tables and on its own. The
# two trims each take the shallowest common drop near their least spread, and where the spread
# against the drop is ragged they can land many entries apart, so only the first run is compared
while {![file exists [file join $dir characterise.status]]} { after 1000 }
set file [open [file join $dir characterise.status]]
set status [string trim [read $file]]
close $file
if {$status ne "0"} { puts stderr "characterisation failed ($status); see characterise.log"; exit 1 }
foreach {name tables} [list model_codes [list --tables [file join $dir host_writes.txt]] own_table_codes {}] {
    if {[catch {exec tclsh [file join $root model convert_levels.tcl] [file join $characterised params.txt] $env(SIGNOFF_VCM) \
            [file join $dir model_levels] {*}$tables {*}$levels 2>@1} output]} {
        puts stderr "model on the levels failed: $output"
        exit 1
    }
    set $name [lmap line [split [string trim $output] "\n"] { string trim $line }]
}

puts "aux entries: $entries"
puts "fine-gain entries: $gains"
puts "level  input_mv  code  fractional  coarse  vres_apply_mv  vres_end_mv"
foreach x $levels r $records code $codes frac $fractional {
    puts [format "%5d %9.2f %5d %11.3f %7d %14.3f %12.3f" [lsearch $levels $x] [expr {$x * 1e3}] $code $frac \
        [expr {int(round([dict get $r coarse]))}] [expr {($env(SIGNOFF_VREF) + [dict get $r vres_apply]) * 1e3}] \
        [expr {($env(SIGNOFF_VREF) + [dict get $r vres_end]) * 1e3}]]
}
puts [format "vres_spread_mv = %.4f" [expr {1e3 * [measure::spread $applied]}]]
puts [format "vres_spread_untrimmed_mv = %.4f" [expr {1e3 * [measure::spread $untrimmed]}]]
puts [format "vres_spread_predicted_mv = %.4f" [expr {1e3 * $predicted_spread}]]
puts [format "trim_prediction_error_mv = %.4f" [expr {1e3 * $prediction_error}]]
puts [format "trim_misfit_mv = %.4f" [expr {1e3 * $misfit}]]
puts [format "code_error_lsb = %.3f" [measure::code_error $levels $codes]]
puts [format "levels_converted = %d" [measure::levels_converted $levels $codes]]
puts [format "coarse_flips = %d" $flips]
puts [format "span_vpp = %.4f" [measure::span $levels $codes]]
puts [format "p_analog_uw = %.2f" $power]
puts [format "final_residue_lsb = %.3f" [measure::largest_magnitude $residues]]
puts "model codes: $model_codes"
puts [format "model_rms_lsb = %.3f" [measure::model_rms $levels $codes $model_codes]]
puts "model codes on its own tables: $own_table_codes"
puts [format "model_rms_own_tables_lsb = %.3f" [measure::model_rms $levels $codes $own_table_codes]]
set k 0
foreach frac $fractional {
    puts [format "level_%02d_fractional_code = %.3f" $k $frac]
    incr k
}
