`timescale 1ps / 1ps

module logic_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        cfg_we = 1'b0;
  logic [4:0]  cfg_addr = '0;
  logic [7:0]  cfg_data = '0;
  logic        cmp_p, cmp_n, ccmp_p, ccmp_n;
  logic        track, rechg, range_hiz, cclk, clk_cmp, valid;
  logic [5:0]  csw;
  logic [14:0] seg_p, seg_n;
  logic [6:0]  fine_p, fine_n, aux;
  logic [9:0]  dout;
  real         vin_p = 0.0;
  real         vin_n = 0.0;

  sar_ctrl controller (.*);

  adc_model model (.*);

  always #2500 clk = ~clk;

  typedef struct {
    int conversion;
    int address;
    int data;
  } write_t;

  real common_mode;
  real levels [$];
  write_t writes [$];
  int shadow [32];
  int active [int][32];
  real sampled [int];
  int sample_count = 0;
  int result_count = 0;
  int cycles_since_sample = 0;
  int fine_clocks = 0;
  int failures = 0;
  int checks = 0;
  int unsigned random_state = 32'd20071;

  function automatic void fail(string message);
    failures++;
    if (failures <= 20) $display("FAIL %s", message);
  endfunction

  function automatic real random_unit();
    random_state = random_state * 32'd1664525 + 32'd1013904223;
    return real'(random_state >> 8) / 16777216.0;
  endfunction

  // levels in lsb, kept off the integer grid where the ideal code changes
  function automatic real off_grid(real x);
    real fraction = x - $floor(x);
    if (fraction < 0.1 || fraction > 0.9) x += 0.37;
    return x;
  endfunction

  function automatic int coarse_of(real x_lsb);
    int c = 0;
    for (int k = 0; k < 15; k++)
      if (x_lsb * model.lsb() > model.coarse_threshold[k]) c++;
    return c;
  endfunction

  // the model's ideal conversion: the redundant search on exact levels in lsb, then the
  // fine part scaled by (1 + gain/256) and rounded half up, in integers of half an lsb
  function automatic int ideal_code(real x_lsb, int c, int gain);
    int weights [7] = '{32, 16, 8, 4, 4, 2, 1};
    int level = 64 * c - 480;
    int fine;
    int total;
    for (int k = 0; k < 7; k++)
      level += x_lsb > real'(level) ? weights[k] : -weights[k];
    fine = 2 * (level - (64 * c - 480)) + (x_lsb > real'(level) ? 1 : -1);
    total = 512 * 64 * c + 16128 + 256 * fine + fine * gain + 256;
    total = total >>> 9;
    return total < 0 ? 0 : total > 1023 ? 1023 : total;
  endfunction

  function automatic int signed_gain(int data);
    return data >= 32 ? data - 64 : data;
  endfunction

  function automatic void schedule(int conversion, int address, int data);
    write_t w;
    w.conversion = conversion;
    w.address = address;
    w.data = data;
    writes.push_back(w);
  endfunction

  // stimulus
  initial begin
    real x;
    if (!$value$plusargs("vcm=%f", common_mode)) $fatal(1, "no +vcm=VOLTS");

    // tables from the start: aux pattern, gains cleared
    for (int c = 0; c < 16; c++) begin
      schedule(0, c, (37 * c + 11) % 128);
      schedule(0, 16 + c, 0);
    end
    repeat (4) levels.push_back(0.41);

    // every coarse threshold from both sides, the outer bin centres, beyond full scale
    for (int k = 0; k < 15; k++) begin
      levels.push_back(off_grid(model.coarse_threshold[k] / model.lsb() - 0.3));
      levels.push_back(off_grid(model.coarse_threshold[k] / model.lsb() + 0.3));
    end
    levels.push_back(-479.7);
    levels.push_back(479.7);
    levels.push_back(-480.4);
    levels.push_back(480.4);
    levels.push_back(-530.2);
    levels.push_back(530.2);
    repeat (150) levels.push_back(off_grid(1040.0 * random_unit() - 520.0));

    // gain entries over the whole signed range, written during conversions
    for (int c = 0; c < 16; c++)
      schedule(levels.size(), 16 + c, ((c * 23 + 5) % 64));
    repeat (4) levels.push_back(0.41);
    levels.push_back(-479.7);
    levels.push_back(479.7);
    repeat (150) levels.push_back(off_grid(1040.0 * random_unit() - 520.0));

    // one write of each table inside a conversion of that code: only the next conversion may see it
    x = off_grid(-160.0 + 5.3);
    schedule(levels.size(), coarse_of(x), 99);
    schedule(levels.size(), 16 + coarse_of(x), 60);
    repeat (3) levels.push_back(x);

    vin_p = common_mode + levels[0] * 0.5e-3;
    vin_n = common_mode - levels[0] * 0.5e-3;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
  end

  // levels in lsb become volts with the model's own lsb
  always @(posedge track) if (rst_n && sample_count < levels.size()) begin
    vin_p = common_mode + levels[sample_count] * model.lsb() / 2.0;
    vin_n = common_mode - levels[sample_count] * model.lsb() / 2.0;
  end

  // host writes away from the sample edge, where a write would race the copy into the active tables
  always @(negedge clk) begin
    cfg_we = 1'b0;
    if (rst_n && cycles_since_sample >= 1 && cycles_since_sample <= 14 && writes.size() > 0
        && writes[0].conversion < sample_count) begin
      automatic write_t w = writes.pop_front();
      cfg_we = 1'b1;
      cfg_addr = 5'(w.address);
      cfg_data = 8'(w.data);
    end
  end

  always @(posedge clk) begin
    cycles_since_sample++;
    if (cfg_we) shadow[cfg_addr] = int'(cfg_data);
  end

  always @(negedge track) if (rst_n) begin
    sampled[sample_count] = levels[sample_count];
    active[sample_count] = shadow;
    sample_count++;
    cycles_since_sample = 0;
    fine_clocks = 0;
  end

  // aux entry on the dac during the fine search
  always @(posedge clk_cmp) begin
    automatic int k = sample_count - 1;
    automatic int c = coarse_of(sampled[k]);
    fine_clocks++;
    if (fine_clocks == 1) begin
      checks++;
      if (int'(aux) != active[k][c])
        fail($sformatf("conversion %0d: aux %0d on code %0d, table holds %0d", k, aux, c, active[k][c]));
      if ($countones(seg_n) != c)
        fail($sformatf("conversion %0d: %0d segments raised for coarse code %0d", k, $countones(seg_n), c));
    end
  end

  // flow/sar_ctrl.sdc times code, gain_active and fine_bits[7:1] to dout as two-cycle paths, so
  // none of them may change on the edge before the one that loads dout
  logic [3:0] held_code;
  logic [5:0] held_gains [16];
  logic [7:1] held_fine_bits;

  always @(posedge clk) if (rst_n) begin
    if (controller.count == 5'd18 && controller.result_ready) begin
      automatic int changed = 0;
      checks++;
      if (controller.code != held_code) changed++;
      if (controller.fine_bits[7:1] != held_fine_bits) changed++;
      for (int c = 0; c < 16; c++)
        if (controller.gain_active[c] != held_gains[c]) changed++;
      if (changed > 0)
        fail($sformatf("conversion %0d: %0d sources of the two-cycle paths to dout changed one cycle before it loads",
                       result_count, changed));
    end
    held_code = controller.code;
    held_fine_bits = controller.fine_bits[7:1];
    for (int c = 0; c < 16; c++) held_gains[c] = controller.gain_active[c];
  end

  always @(posedge clk) if (valid) begin
    automatic int k = result_count;
    automatic int c = coarse_of(sampled[k]);
    automatic int gain = signed_gain(active[k][16 + c]);
    automatic int expected = ideal_code(sampled[k], c, gain);
    checks++;
    if (int'(dout) != expected)
      fail($sformatf("conversion %0d: %.2f lsb gave %0d, the ideal conversion %0d (coarse %0d, gain %0d)",
                     k, sampled[k], dout, expected, c, gain));
    result_count++;
    if (result_count == levels.size()) begin
      // the writes inside the last conversions must have reached the tables
      if (writes.size() != 0) fail($sformatf("%0d host writes never issued", writes.size()));
      if (active[k - 1][coarse_of(sampled[k])] != 99 || active[k - 2][coarse_of(sampled[k])] == 99)
        fail("the write inside a conversion did not reach the next conversion's table alone");
      $display("checks = %0d", checks);
      $display("failures = %0d", failures);
      $finish;
    end
  end

endmodule
