`timescale 1ns / 1ps

module activity_tb;

  localparam int FRAMES = 10;
  localparam int CYCLES = 20 * FRAMES;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        cmp_p = 1'b0, cmp_n = 1'b0, ccmp_p = 1'b0, ccmp_n = 1'b0;
  logic        cfg_we = 1'b0;
  logic [4:0]  cfg_addr = '0;
  logic [7:0]  cfg_data = '0;
  wire         track, rechg, range_hiz, cclk, clk_cmp, valid;
  wire  [5:0]  csw;
  wire  [14:0] seg_p, seg_n;
  wire  [6:0]  fine_p, fine_n, aux;
  wire  [9:0]  dout;
  int          seed = 7;
  int          table_seed = 100;
  int          conversions = 0;
  string       vcd;

  sar_ctrl controller (.*);

  always #2.5 clk = ~clk;

  // comparators decide 0.5 ns after their strobe rises, and their latches hold the decision
  always @(posedge clk_cmp) begin
    #0.5 cmp_p = $urandom(seed) % 2;
    cmp_n = ~cmp_p;
    seed = seed + 1;
  end
  always @(posedge cclk) begin
    #0.5 ccmp_p = $urandom(seed) % 2;
    ccmp_n = ~ccmp_p;
    seed = seed + 1;
  end

  always @(negedge clk)
    if (valid === 1'b1) begin
      if ($isunknown(dout)) $fatal(1, "unknown output code at %0t ps", $time);
      $display("code %0d", dout);
      conversions++;
    end

  // both tables written once after reset, then conversions alone in the dump
  initial begin
    if (!$value$plusargs("vcd=%s", vcd)) $fatal(1, "no +vcd=FILE");
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    for (int address = 0; address < 32; address++) begin
      @(negedge clk);
      cfg_we = 1'b1;
      cfg_addr = 5'(address);
      cfg_data = 8'($urandom(table_seed));
      table_seed++;
    end
    @(negedge clk) cfg_we = 1'b0;
    repeat (20) @(negedge clk);
    conversions = 0;
    $dumpfile(vcd);
    $dumpvars(0, controller);
    repeat (CYCLES) @(posedge clk);
    $dumpoff;
    $display("activity_cycles = %0d", CYCLES);
    $display("activity_conversions = %0d", conversions);
    $finish;
  end

endmodule
