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

# comparator decisions, counted from the strobe at its port. 1.5 ns until the latched decision
# stands in for the characterised decision time. The output latches hold each decision until the
# next one, which can come right at the strobe's edge at the earliest.
set main_decision [get_ports {cmp_p cmp_n}]
set coarse_decision [get_ports {ccmp_p ccmp_n}]
set_input_delay -max 1.5 -clock clk_cmp -reference_pin [get_ports clk_cmp] $main_decision
set_input_delay -min 0.0 -clock clk_cmp -reference_pin [get_ports clk_cmp] $main_decision
set_input_delay -max 1.5 -clock cclk -reference_pin [get_ports cclk] $coarse_decision
set_input_delay -min 0.0 -clock cclk -reference_pin [get_ports cclk] $coarse_decision

# dac and sampling controls reach their drivers within 1.5 ns of the clock edge at the macro's pin,
# so that the search keeps at least 1 ns of each 2.5 ns half cycle for settling before the strobe
set dac_controls [get_ports {seg_p[*] seg_n[*] fine_p[*] fine_n[*] aux[*] csw[*] track rechg range_hiz}]
set_max_delay 1.5 -to $dac_controls
