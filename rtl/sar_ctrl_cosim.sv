// The vlnggen shim connects each port most significant bit first and only
// handles ports of up to 32 bits, so the 73 outputs are split over three
// ports. All three are 17 to 32 bits wide, which keeps them in declaration
// order in the Verilator header, and read together they form one pin list.
module sar_ctrl_cosim (
  input  logic [19:0] inputs,
  output logic [25:0] outputs_a,
  output logic [28:0] outputs_b,
  output logic [17:0] outputs_c
);

  logic        clk, rst_n, cmp_p, cmp_n, ccmp_p, ccmp_n, cfg_we;
  logic [4:0]  cfg_addr;
  logic [7:0]  cfg_data;
  logic        track, rechg, range_hiz, cclk, clk_cmp, valid;
  logic [5:0]  csw;
  logic [14:0] seg_p, seg_n;
  logic [6:0]  fine_p, fine_n, aux;
  logic [9:0]  dout;

  assign {clk, rst_n, cmp_p, cmp_n, ccmp_p, ccmp_n, cfg_we, cfg_addr, cfg_data} = inputs;

  assign outputs_a = {track, rechg, range_hiz, cclk, csw, clk_cmp, seg_p};
  assign outputs_b = {seg_n, fine_p, fine_n};
  assign outputs_c = {aux, dout, valid};

  sar_ctrl core (.*);

endmodule
