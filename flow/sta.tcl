# one openroad session on the routed block: extraction when STA_CORNER is unset, else one corner
source [file join [file dirname [info script]] report.tcl]
set sta $::env(STA_DIR)

# worst setup slack of the paths that the options select; what selects none is an error
proc worst_path_slack {what args} {
    set paths [find_timing_paths {*}$args -path_delay max -group_path_count 1]
    if {[llength $paths] != 1} { error "no timed path $what" }
    return [get_property [lindex $paths 0] slack]
}

# latest rise and fall of each output group after its clock edge, without derate. A strobe is a
# generated clock on its port and is read from its arrivals; a control has the SDC's limit from its
# clock edge, so its delay is that limit less its worst slack, which leaves out the false paths
# that arrivals would count.
proc print_port_delays {} {
    set_timing_derate -early 1.0
    set_timing_derate -late 1.0
    sta::redirect_string_begin
    report_checks -path_delay max
    sta::redirect_string_end
    set edges {}
    foreach clock [all_clocks] {
        lassign [$clock waveform] rise fall
        dict set edges "[get_name $clock] ^" [expr {$rise * 1e9}]
        dict set edges "[get_name $clock] v" [expr {$fall * 1e9}]
    }
    dict for {group patterns} $flow::port_groups {
        if {$group in $flow::strobe_groups} {
            set text ""
            foreach port [get_ports $patterns] {
                sta::redirect_string_begin
                report_arrival -digits 4 $port
                append text [sta::redirect_string_end] \n
            }
            lassign [flow::arrival_delays $text $edges] rise fall
        } else {
            foreach edge {rise fall} {
                set slack [worst_path_slack "to the $group outputs" -${edge}_to [get_ports $patterns]]
                set $edge [expr {$::control_delay - $slack}]
            }
        }
        puts [format "port_delay_%s_rise_ns = %.4f" $group $rise]
        puts [format "port_delay_%s_fall_ns = %.4f" $group $fall]
    }
}

# for each comparator input, the latest arrival after the rising edge at clk, without derate, at
# which its registers still take the decision: the period less the worst slack of a decision
# launched on that edge, which leaves the path to the register, its setup and its clock latency.
# The decisions' own input delays are unset first, because replacing a delay given with
# -reference_pin stops OpenSTA.
proc print_capture_delays {} {
    set period [get_property [get_clocks clk] period]
    dict for {group ports} $flow::capture_groups {
        set inputs [get_ports $ports]
        foreach clock {cclk clk_cmp} { unset_input_delay -clock $clock $inputs }
        set_input_delay 0 -clock clk $inputs
        foreach edge {rise fall} {
            set slack [worst_path_slack "from the $group inputs" -${edge}_from $inputs]
            puts [format "port_delay_%s_%s_ns = %.4f" $group $edge [expr {$period - $slack}]]
        }
    }
}

if {![info exists ::env(STA_CORNER)]} {
    read_db $::env(ROUTED_DB)
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $::env(RCX_RULES)
    write_spef [file join $sta sar_ctrl.spef]
    write_verilog -remove_cells [get_lib_cells -quiet {sg13g2_fill_* sg13g2_decap_*}] [file join $sta sar_ctrl.v]
    exit
}

read_liberty $::env(LIBERTY)
read_db $::env(ROUTED_DB)
set ::clock_tree_built 1
read_sdc $::env(SDC)
read_spef [file join $sta sar_ctrl.spef]

if {$::env(STA_CORNER) eq "typ"} {
    read_vcd -scope activity_tb/controller $::env(VCD)
    sta::redirect_string_begin
    report_power -digits 6
    set report [sta::redirect_string_end]
    puts $report
    if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $report -> total]} {
        error "no total in the power report"
    }
    if {![regexp -line {^Clock\s+\S+\s+\S+\s+\S+\s+(\S+)} $report -> clock_tree]} {
        error "no clock tree in the power report"
    }
    puts "logic_power_w = $total"
    puts "clock_tree_power_w = $clock_tree"

    # the two table copies on their own
    set tables [get_cells {aux_shadow* gain_shadow* aux_active* gain_active*}]
    set table_power 0.0
    foreach cell $tables {
        set table_power [expr {$table_power + [lindex [sta::instance_power $cell [sta::cmd_scene]] 3]}]
    }
    puts "table_registers = [llength $tables]"
    puts "table_power_w = $table_power"
    print_port_delays
    print_capture_delays
    exit
}

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts [format "setup_slack_ns = %.4f" [sta::worst_slack -max]]
puts [format "hold_slack_ns = %.4f" [sta::worst_slack -min]]
print_port_delays
print_capture_delays
