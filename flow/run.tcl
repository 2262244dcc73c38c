# tclsh flow/run.tcl: sar_ctrl through the stock flow, then its slack, violations and power
source [file join [file dirname [info script]] report.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
foreach name {FLOW_HOME} {
    if {![info exists env($name)]} { puts stderr "$name is not set"; exit 2 }
}
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2]
set results [file join $work results ihp-sg13g2 sar_ctrl base]
set logs [file join $work logs ihp-sg13g2 sar_ctrl base]
set env(PROJECT_ROOT) $root

proc step {log args} {
    if {[catch {exec {*}$args > $log 2>@1}]} {
        puts stderr "failed: $args (last lines of $log follow)"
        catch {puts stderr [exec tail -n 20 $log]}
        exit 1
    }
}

# every run starts from synthesis, because benches share no results
file delete -force {*}[glob -nocomplain -directory $work results logs objects reports sta]
file mkdir [file join $work sta]
step [file join $work flow.log] make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work PROJECT_ROOT=$root NUM_CORES=2 route

# extraction, then one session a corner, because one session mixes the corners of a generated clock
set sta [file join $work sta]
set env(STA_DIR) $sta
set env(ROUTED_DB) [file join $results 5_route.odb]
set env(RCX_RULES) [file join $platform rcx_patterns.rules]
set env(SDC) [file join $root flow sar_ctrl.sdc]
step [file join $sta extract.log] openroad -no_init -no_splash -exit -threads 2 [file join $root flow sta.tcl]

set libraries [dict create \
    slow sg13g2_stdcell_slow_1p08V_125C.lib \
    fast sg13g2_stdcell_fast_1p32V_m40C.lib \
    typ sg13g2_stdcell_typ_1p20V_25C.lib]
set slacks {}
foreach corner {slow fast} {
    set env(STA_CORNER) $corner
    set env(LIBERTY) [file join $platform lib [dict get $libraries $corner]]
    set log [file join $sta $corner.log]
    step $log openroad -no_init -no_splash -exit -threads 2 [file join $root flow sta.tcl]
    lappend slacks [flow::read_figures $log {setup_slack_ns hold_slack_ns}]
}

# activity from a gate-level simulation of the routed netlist, whose codes must be the rtl's
set models [file join $platform verilog sg13g2_stdcell.v]
set bench [file join $root flow activity_tb.sv]
step [file join $sta iverilog.log] iverilog -g2012 -o [file join $sta routed.vvp] -s activity_tb \
    $bench [file join $sta sar_ctrl.v] $models
step [file join $sta iverilog_rtl.log] iverilog -g2012 -o [file join $sta rtl.vvp] -s activity_tb \
    $bench [file join $root rtl sar_ctrl.sv]
step [file join $sta activity.log] vvp -n [file join $sta routed.vvp] +vcd=[file join $sta activity.vcd]
step [file join $sta rtl.log] vvp -n [file join $sta rtl.vvp] +vcd=[file join $sta rtl.vcd]
set activity [flow::read_figures [file join $sta activity.log] {activity_cycles activity_conversions}]
if {[dict get $activity activity_conversions] != [dict get $activity activity_cycles] / 20} {
    puts stderr "the routed netlist gave [dict get $activity activity_conversions] conversions in [dict get $activity activity_cycles] cycles"
    exit 1
}
if {[flow::codes [file join $sta activity.log]] ne [flow::codes [file join $sta rtl.log]]} {
    puts stderr "the routed netlist and the rtl convert to different codes"
    exit 1
}

set env(STA_CORNER) typ
set env(LIBERTY) [file join $platform lib [dict get $libraries typ]]
set env(VCD) [file join $sta activity.vcd]
step [file join $sta typ.log] openroad -no_init -no_splash -exit -threads 2 [file join $root flow sta.tcl]
set power [flow::read_figures [file join $sta typ.log] {logic_power_w clock_tree_power_w table_registers table_power_w}]

set violations [flow::route_violations [file join $logs 5_2_route.log]]

puts [format "setup_slack_ns = %.4f" [flow::worst $slacks setup_slack_ns]]
puts [format "hold_slack_ns = %.4f" [flow::worst $slacks hold_slack_ns]]
puts [format "route_violations = %d" $violations]
puts [format "logic_power_uw = %.2f" [expr {1e6 * [dict get $power logic_power_w]}]]
puts [format "clock_tree_power_uw = %.2f" [expr {1e6 * [dict get $power clock_tree_power_w]}]]
puts [format "table_registers = %d" [dict get $power table_registers]]
puts [format "table_register_power_uw = %.2f" [expr {1e6 * [dict get $power table_power_w]}]]
foreach corner {slow fast} corner_slacks $slacks {
    dict for {name value} $corner_slacks {
        puts [format "%s_%s_ns = %.4f" [string map {_ns ""} $name] $corner $value]
    }
}
