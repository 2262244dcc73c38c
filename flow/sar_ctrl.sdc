create_clock -name clk -period 5.0 [get_ports clk]

# comparator strobes: the inverted clock gated by the enable registers, sent out on their ports;
# -combinational keeps the source latency off the enable register's clock-to-output arc
create_generated_clock -name clk_cmp -source [get_ports clk] -divide_by 1 -invert -combinational [get_ports clk_cmp]
create_generated_clock -name cclk -source [get_ports clk] -divide_by 1 -invert -combinational [get_ports cclk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports; 20 fF stands for a driver's input inverter with its wiring in the analog blocks
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

set host_inputs [get_ports {cfg_we cfg_addr[*] cfg_data[*] rst_n}]
set_input_delay -max 1.0 -clock clk $host_inputs
set_input_delay -min 0.2 -clock clk $host_inputs
set_output_delay -max 1.0 -clock clk [get_ports {dout[*] valid}]
set_output_delay -min 0.0 -clock clk [get_ports {dout[*] valid}]

# comparator decisions, counted from the strobe at its port, at the slow corner: the main
# comparator's comparator_delay_s from model/characterise.tcl (1.305 ns for 0.15 mV with the
# narrower latch, CI run of commit e7898d2; 1.268 ns with the present one, CI run of 3cfb5d9),
# and the coarse comparator's output_time_ns_worst from its block bench, 10 mV either side of each
# of its own thresholds with the range step on the strobe's edge (1.29 ns, make blocks
# CORNER=slow BLOCKS=coarse_quantizer, doc/runs.md). The output latches hold each
# decision until the next one, which can come right at the strobe's edge at the earliest.
set main_decision [get_ports {cmp_p cmp_n}]
set coarse_decision [get_ports {ccmp_p ccmp_n}]
set_input_delay -max 1.31 -clock clk_cmp -reference_pin [get_ports clk_cmp] $main_decision
set_input_delay -min 0.0 -clock clk_cmp -reference_pin [get_ports clk_cmp] $main_decision
set_input_delay -max 1.29 -clock cclk -reference_pin [get_ports cclk] $coarse_decision
set_input_delay -min 0.0 -clock cclk -reference_pin [get_ports cclk] $coarse_decision

# dout loads at the end of cycle 18 from code (set in cycle 7), gain_active (cycle 3) and
# fine_bits[7:1] (cycles 10 to 16), so those paths have two cycles; model/logic_tb.sv fails if
# any of them changes on the edge before dout loads. The last decision, fine_bits[0], keeps one.
set output_sources [get_cells -regexp {code\[[0-9]\].*|gain_active\[[0-9]+\].*|fine_bits\[[1-7]\].*}]
set output_code [get_cells -regexp {dout\[[0-9]\].*}]
if {[llength $output_sources] != 107 || [llength $output_code] != 10} {
  error "the output arithmetic's registers are not found: [llength $output_sources] sources, [llength $output_code] outputs"
}
set_multicycle_path -setup 2 -from $output_sources -to $output_code
set_multicycle_path -hold 1 -from $output_sources -to $output_code

# range_hiz rises from hiz_rise at the end of the conversion and falls with the clock through its
# gate on the falling edge after the sample edge. hiz_rise falls while the gate's clock term holds
# range_hiz high, and hiz_fall changes only while the clock is low, so neither reaches the port then.
set release_hold [get_cells -regexp {hiz_rise.*}]
set release_pending [get_cells -regexp {hiz_fall.*}]
if {[llength $release_hold] != 1 || [llength $release_pending] != 1} {
  error "the range release registers are not found: [llength $release_hold] and [llength $release_pending]"
}
set_false_path -from $release_hold -fall_to [get_ports range_hiz]
set_false_path -from $release_pending -to [get_ports range_hiz]

# dac and sampling controls reach their drivers within 1.5 ns of the clock edge at the macro's pin,
# so that the search keeps at least 1 ns of each 2.5 ns half cycle for settling before the strobe
set control_delay 1.5
set dac_controls [get_ports {seg_p[*] seg_n[*] fine_p[*] fine_n[*] aux[*] csw[*] track rechg range_hiz}]
set_max_delay $control_delay -to $dac_controls
