module sar_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cmp_p,
  input  logic        cmp_n,
  input  logic        ccmp_p,
  input  logic        ccmp_n,
  input  logic        cfg_we,
  input  logic [4:0]  cfg_addr,
  input  logic [7:0]  cfg_data,
  output logic        track,
  output logic        rechg,
  output logic        range_hiz,
  output logic        cclk,
  output logic [5:0]  csw,
  output logic        clk_cmp,
  output logic [14:0] seg_p,
  output logic [14:0] seg_n,
  output logic [6:0]  fine_p,
  output logic [6:0]  fine_n,
  output logic [6:0]  aux,
  output logic [9:0]  dout,
  output logic        valid
);

  localparam logic [4:0] LAST_CYCLE = 5'd19;
  localparam logic [4:0] RESET_CYCLE = 5'd18;

  logic [4:0] count;

  logic       hiz_rise;
  logic       hiz_fall;
  logic       coarse_enable;
  logic       fine_enable;

  logic [2:0] coarse_bits;
  logic [3:0] code;
  logic [7:0] fine_bits;
  logic       result_ready;

  logic [6:0] aux_shadow [16];
  logic [5:0] gain_shadow [16];
  logic [6:0] aux_active [16];
  logic [5:0] gain_active [16];

  // frame counter
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      count <= RESET_CYCLE;
    else if (count == LAST_CYCLE)
      count <= 5'd0;
    else
      count <= count + 5'd1;
  end

  // table writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < 16; i++) begin
        aux_shadow[i] <= '0;
        gain_shadow[i] <= '0;
      end
    end else if (cfg_we) begin
      if (cfg_addr[4])
        gain_shadow[cfg_addr[3:0]] <= cfg_data[5:0];
      else
        aux_shadow[cfg_addr[3:0]] <= cfg_data[6:0];
    end
  end

  // active tables follow the shadows at the sample edge only
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < 16; i++) begin
        aux_active[i] <= '0;
        gain_active[i] <= '0;
      end
    end else if (count == 5'd3) begin
      for (int i = 0; i < 16; i++) begin
        aux_active[i] <= aux_shadow[i];
        gain_active[i] <= gain_shadow[i];
      end
    end
  end

  // track, recharge and comparator clock enables
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      track <= 1'b1;
      rechg <= 1'b1;
      hiz_rise <= 1'b1;
      coarse_enable <= 1'b0;
      fine_enable <= 1'b0;
    end else begin
      case (count)
        5'd3: begin
          track <= 1'b0;
          rechg <= 1'b0;
          hiz_rise <= 1'b0;
          coarse_enable <= 1'b1;
        end
        5'd7:  coarse_enable <= 1'b0;
        5'd9:  fine_enable <= 1'b1;
        5'd17: begin
          track <= 1'b1;
          rechg <= 1'b1;
          hiz_rise <= 1'b1;
          fine_enable <= 1'b0;
        end
        default: ;
      endcase
    end
  end

  // range_hiz falls half a cycle after the sample edge through a gate on the clock, as the strobes
  // do: the first coarse decision waits for the range step, which a register would send out
  // behind the clock tree
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      hiz_fall <= 1'b1;
    else
      hiz_fall <= hiz_rise;
  end

  range_release release_gate (
    .clk(clk),
    .hold(hiz_rise),
    .release_pending(hiz_fall),
    .range_hiz(range_hiz)
  );

  // comparator clocks, high in the second half of each enabled cycle
  assign cclk = coarse_enable & ~clk;
  assign clk_cmp = fine_enable & ~clk;

  // every register that a comparator decision writes has its next value prepared for both
  // outcomes during the cycle, so that the decision, which arrives late in the second half of
  // the cycle, passes through one 2:1 selection alone.
  logic [2:0]  coarse_bits_next [2];
  logic [3:0]  code_next [2];
  logic [5:0]  csw_next [2];
  logic [14:0] seg_p_next [2];
  logic [14:0] seg_n_next [2];
  logic [6:0]  aux_next [2];
  logic [7:0]  fine_bits_next [2];
  logic [6:0]  fine_p_next [2];
  logic [6:0]  fine_n_next [2];

  // coarse search and apply
  always_comb begin
    for (int outcome = 0; outcome < 2; outcome++) begin
      coarse_bits_next[outcome] = coarse_bits;
      code_next[outcome] = code;
      csw_next[outcome] = csw;
      seg_p_next[outcome] = seg_p;
      seg_n_next[outcome] = seg_n;
      aux_next[outcome] = aux;
      case (count)
        5'd4: begin
          coarse_bits_next[outcome][2] = 1'(outcome);
          csw_next[outcome][outcome == 1 ? 5 : 2] = 1'b1;
        end
        5'd5: begin
          coarse_bits_next[outcome][1] = 1'(outcome);
          csw_next[outcome][outcome == 1 ? 4 : 1] = 1'b1;
        end
        5'd6: begin
          coarse_bits_next[outcome][0] = 1'(outcome);
          csw_next[outcome][outcome == 1 ? 3 : 0] = 1'b1;
        end
        5'd7: begin
          code_next[outcome] = {coarse_bits, 1'(outcome)};
          for (int i = 0; i < 15; i++) begin
            seg_n_next[outcome][i] = (i < 2 * int'(coarse_bits) + outcome);
            seg_p_next[outcome][i] = (i + 2 * int'(coarse_bits) + outcome < 15);
          end
          aux_next[outcome] = aux_active[{coarse_bits, 1'(outcome)}];
        end
        5'd17: begin
          csw_next[outcome] = '0;
          seg_p_next[outcome] = '0;
          seg_n_next[outcome] = '0;
          aux_next[outcome] = '0;
        end
        default: ;
      endcase
    end
  end

  // fine search, f1 in bit 7 and f8 in bit 0
  wire [2:0] fine_slot = 3'(5'd17 - count);

  always_comb begin
    for (int outcome = 0; outcome < 2; outcome++) begin
      fine_bits_next[outcome] = fine_bits;
      fine_p_next[outcome] = fine_p;
      fine_n_next[outcome] = fine_n;
      if (count >= 5'd10 && count <= 5'd17) begin
        fine_bits_next[outcome][fine_slot] = 1'(outcome);
        if (count == 5'd17) begin
          fine_p_next[outcome] = '0;
          fine_n_next[outcome] = '0;
        end else if (outcome == 1) begin
          fine_n_next[outcome][fine_slot - 3'd1] = 1'b1;
        end else begin
          fine_p_next[outcome][fine_slot - 3'd1] = 1'b1;
        end
      end
    end
  end

  // the selections, kept apart in synthesis so that no other logic is merged behind them, each
  // with its own decision gate to keep the fanout of a comparator output to one buffer level
  logic [19:0] coarse_selected;
  logic [14:0] seg_p_selected;
  logic [14:0] seg_n_selected;
  logic [7:0]  fine_bits_selected;
  logic [13:0] fine_selected;

  decision_select #(.WIDTH(20)) coarse_select (
    .comparator_p(ccmp_p),
    .comparator_n(ccmp_n),
    .high({coarse_bits_next[1], code_next[1], csw_next[1], aux_next[1]}),
    .low({coarse_bits_next[0], code_next[0], csw_next[0], aux_next[0]}),
    .selected(coarse_selected)
  );

  decision_select #(.WIDTH(15)) seg_p_select (
    .comparator_p(ccmp_p),
    .comparator_n(ccmp_n),
    .high(seg_p_next[1]),
    .low(seg_p_next[0]),
    .selected(seg_p_selected)
  );

  decision_select #(.WIDTH(15)) seg_n_select (
    .comparator_p(ccmp_p),
    .comparator_n(ccmp_n),
    .high(seg_n_next[1]),
    .low(seg_n_next[0]),
    .selected(seg_n_selected)
  );

  decision_select #(.WIDTH(8)) fine_bits_select (
    .comparator_p(cmp_p),
    .comparator_n(cmp_n),
    .high(fine_bits_next[1]),
    .low(fine_bits_next[0]),
    .selected(fine_bits_selected)
  );

  decision_select #(.WIDTH(14)) fine_select (
    .comparator_p(cmp_p),
    .comparator_n(cmp_n),
    .high({fine_p_next[1], fine_n_next[1]}),
    .low({fine_p_next[0], fine_n_next[0]}),
    .selected(fine_selected)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      coarse_bits <= '0;
      code <= '0;
      csw <= '0;
      seg_p <= '0;
      seg_n <= '0;
      aux <= '0;
      fine_bits <= '0;
      fine_p <= '0;
      fine_n <= '0;
    end else begin
      {coarse_bits, code, csw, aux} <= coarse_selected;
      seg_p <= seg_p_selected;
      seg_n <= seg_n_selected;
      fine_bits <= fine_bits_selected;
      {fine_p, fine_n} <= fine_selected;
    end
  end

  // output code with fine-gain correction, prepared for both values of the last fine decision:
  // that decision arrives one cycle before dout loads, the other terms two cycles or more
  function automatic logic [9:0] output_code(input logic [3:0] coarse, input logic [7:1] fine,
                                             input logic last, input logic signed [5:0] gain);
    logic [6:0] fine_weight;
    logic signed [9:0] fine_sum;
    logic signed [23:0] corrected;
    logic signed [23:0] rounded;
    fine_weight = {1'b0, fine[7:4], fine[2:1]} + {4'd0, fine[3], 2'd0};
    fine_sum = $signed({1'b0, fine_weight, 2'b00}) + $signed({8'd0, last, 1'b0}) - 10'sd135;
    corrected = (($signed({13'd0, coarse, 7'd0}) + 24'sd63 + 24'(fine_sum)) <<< 8)
              + 24'(fine_sum) * 24'(gain);
    rounded = (corrected + 24'sd256) >>> 9;
    if (rounded < 24'sd0)
      return '0;
    else if (rounded > 24'sd1023)
      return 10'd1023;
    else
      return rounded[9:0];
  endfunction

  wire [9:0] code_low = output_code(code, fine_bits[7:1], 1'b0, gain_active[code]);
  wire [9:0] code_high = output_code(code, fine_bits[7:1], 1'b1, gain_active[code]);
  logic [9:0] code_selected;

  prepared_select #(.WIDTH(10)) output_select (
    .select(fine_bits[0]),
    .high(code_high),
    .low(code_low),
    .selected(code_selected)
  );

  wire unused_data = cfg_data[7];

  // the first frame after reset starts at cycle 18 with no conversion behind
  // it, so valid and dout wait until one fine search has been completed
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      result_ready <= 1'b0;
      dout <= '0;
      valid <= 1'b0;
    end else begin
      if (count == 5'd17) result_ready <= 1'b1;
      valid <= (count == 5'd18) && result_ready;
      if (count == 5'd18 && result_ready)
        dout <= code_selected;
    end
  end

endmodule

// both prepared values agree outside a decision, so an unknown comparator output there leaves the
// registers known in simulation.
(* keep_hierarchy *)
module decision_select #(
  parameter int WIDTH = 1
) (
  input  logic             comparator_p,
  input  logic             comparator_n,
  input  logic [WIDTH-1:0] high,
  input  logic [WIDTH-1:0] low,
  output logic [WIDTH-1:0] selected
);

  wire decision = comparator_p & ~comparator_n;

  assign selected = decision ? high : low;

endmodule

(* keep_hierarchy *)
module prepared_select #(
  parameter int WIDTH = 1
) (
  input  logic             select,
  input  logic [WIDTH-1:0] high,
  input  logic [WIDTH-1:0] low,
  output logic [WIDTH-1:0] selected
);

  assign selected = select ? high : low;

endmodule

// hold keeps the range plates released; release_pending holds them for the high clock phase of the
// sample cycle only, and changes while the clock is low
(* keep_hierarchy *)
module range_release (
  input  logic clk,
  input  logic hold,
  input  logic release_pending,
  output logic range_hiz
);

  assign range_hiz = hold | (release_pending & clk);

endmodule
