# tclsh flow/run.tcl ?--port-delays PATH?: sar_ctrl through the stock flow, then its slack,
# violations, power and port delays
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
# --port-delays writes the table to PATH in place of checking it against flow/port_delays.txt
set port_delays_path ""
if {[llength $argv] == 2 && [lindex $argv 0] eq "--port-delays"} {
    set port_delays_path [file normalize [lindex $argv 1]]
} elseif {[llength $argv] != 0} {
    puts stderr "usage: tclsh flow/run.tcl ?--port-delays PATH?"
    exit 2
}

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
set delay_groups [flow::table_groups]
set delay_names {}
foreach group $delay_groups {
    lappend delay_names port_delay_${group}_rise_ns port_delay_${group}_fall_ns
}
set port_delays {}
proc collect_port_delays {log} {
    global port_delays delay_names delay_groups env
    set figures [flow::read_figures $log $delay_names]
    foreach group $delay_groups {
        dict set port_delays $env(STA_CORNER) $group \
            [list [dict get $figures port_delay_${group}_rise_ns] [dict get $figures port_delay_${group}_fall_ns]]
    }
}

set slacks {}
foreach corner {slow fast} {
    set env(STA_CORNER) $corner
    set env(LIBERTY) [file join $platform lib [dict get $libraries $corner]]
    set log [file join $sta $corner.log]
    step $log openroad -no_init -no_splash -exit -threads 2 [file join $root flow sta.tcl]
    lappend slacks [flow::read_figures $log {setup_slack_ns hold_slack_ns}]
    collect_port_delays $log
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
collect_port_delays [file join $sta typ.log]
flow::write_port_delays [file join $work port_delays.txt] $port_delays "flow/run.tcl"
if {$port_delays_path ne ""} {
    flow::write_port_delays $port_delays_path $port_delays "make port-delays"
}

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
foreach corner $flow::port_corners {
    dict for {group delays} [dict get $port_delays $corner] {
        foreach edge {rise fall} value $delays {
            puts [format "port_delay_%s_%s_%s_ns = %.4f" $group $edge $corner $value]
        }
    }
}

# the converter deck delays the logic's outputs by the committed table, which must follow the routing
if {$port_delays_path eq ""} {
    set committed [file join $root flow port_delays.txt]
    if {[catch {flow::read_port_delays $committed} old]} {
        puts stderr "no usable table of port delays: $old"
        exit 1
    }
    set changes [flow::port_delay_changes $old $port_delays 0.010]
    if {[llength $changes] > 0} {
        puts stderr "flow/port_delays.txt is more than 10 ps off the routed block at [join $changes {, }]; run make port-delays"
        exit 1
    }
}
