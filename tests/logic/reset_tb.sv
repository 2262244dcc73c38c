`timescale 1ns / 1ps

module reset_tb;

  // one frame after release, with its output cycle
  localparam int CYCLES_AFTER_RELEASE = 24;

  logic        clk, rst_n, cmp_p, cmp_n, ccmp_p, ccmp_n, cfg_we;
  logic [4:0]  cfg_addr;
  logic [7:0]  cfg_data;
  wire         track, rechg, range_hiz, cclk, clk_cmp, valid;
  wire  [5:0]  csw;
  wire  [14:0] seg_p, seg_n;
  wire  [6:0]  fine_p, fine_n, aux;
  wire  [9:0]  dout;
  int          checks = 0;
  int          seed = 11;

  sar_ctrl controller (.*);

  task automatic check_bits(string name, logic [31:0] value, int width);
    for (int i = 0; i < width; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1)
        $display("unknown %s[%0d] at %0t ps", name, i, $time);
  endtask

  task automatic check_outputs;
    check_bits("track", track, 1);
    check_bits("rechg", rechg, 1);
    check_bits("range_hiz", range_hiz, 1);
    check_bits("cclk", cclk, 1);
    check_bits("csw", csw, 6);
    check_bits("clk_cmp", clk_cmp, 1);
    check_bits("seg_p", seg_p, 15);
    check_bits("seg_n", seg_n, 15);
    check_bits("fine_p", fine_p, 7);
    check_bits("fine_n", fine_n, 7);
    check_bits("aux", aux, 7);
    check_bits("dout", dout, 10);
    check_bits("valid", valid, 1);
    checks++;
  endtask

  // comparators hold a decision from 0.5 ns after their strobe rises until 0.1 ns after it
  // falls, and are unknown otherwise, so the logic must never look at them outside that window
  always @(posedge clk_cmp) begin
    #0.5 cmp_p = $urandom(seed) % 2;
    cmp_n = ~cmp_p;
    seed++;
  end
  always @(negedge clk_cmp) #0.1 {cmp_p, cmp_n} = 2'bxx;
  always @(posedge cclk) begin
    #0.5 ccmp_p = $urandom(seed) % 2;
    ccmp_n = ~ccmp_p;
    seed++;
  end
  always @(negedge cclk) #0.1 {ccmp_p, ccmp_n} = 2'bxx;

  // every input but the reset unknown while it is asserted; the clock starts later
  initial begin
    {clk, cmp_p, cmp_n, ccmp_p, ccmp_n, cfg_we, cfg_addr, cfg_data} = 'x;
    rst_n = 1'b0;
    #1 check_outputs;
    #9 clk = 1'b0;
    forever #2.5 clk = ~clk;
  end

  // the write enable is the one host input that must be known after release
  initial begin
    #1.5 check_outputs;
    repeat (2) @(posedge clk) #1 check_outputs;
    @(negedge clk) begin
      rst_n = 1'b1;
      cfg_we = 1'b0;
    end
    repeat (2 * CYCLES_AFTER_RELEASE) begin
      @(clk) #1 check_outputs;
      #1 check_outputs;
    end
    $display("output_bits = 73");
    $display("reset_checks = %0d", checks);
    $finish;
  end

endmodule
