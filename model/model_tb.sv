`timescale 1ps / 1ps

module model_tb;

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

  real levels [$];
  int table_writes [$];
  real common_mode;
  int warmup;
  int output_file;
  int sample_index = 0;
  int result_index = 0;

  function automatic void read_levels(string path);
    int file = $fopen(path, "r");
    string line;
    if (file == 0) $fatal(1, "cannot read the input levels %s", path);
    while ($fgets(line, file) > 0) begin
      real level;
      string rest;
      int fields = $sscanf(line, "%f%s", level, rest);
      if (fields == 1 || fields == -1 && line.len() > 1) levels.push_back(level);
      else if (line.len() > 1) $fatal(1, "unreadable input level in %s: %s", path, line);
    end
    $fclose(file);
    if (levels.size() == 0) $fatal(1, "no input levels in %s", path);
  endfunction

  // host writes as address and data pairs, aux entries at 0 to 15 and gain entries at 16 to 31
  function automatic void read_tables(string path);
    int file = $fopen(path, "r");
    int address;
    int data;
    if (file == 0) $fatal(1, "cannot read the tables %s", path);
    while ($fscanf(file, "%d %d", address, data) == 2) begin
      table_writes.push_back(address);
      table_writes.push_back(data);
    end
    $fclose(file);
  endfunction

  function automatic real level_of(int index);
    return levels[index < warmup ? 0 : index - warmup];
  endfunction

  initial begin
    string path;
    if (!$value$plusargs("inputs=%s", path)) $fatal(1, "no +inputs=FILE");
    read_levels(path);
    if ($value$plusargs("tables=%s", path)) read_tables(path);
    if (!$value$plusargs("codes=%s", path)) $fatal(1, "no +codes=FILE");
    output_file = $fopen(path, "w");
    if (output_file == 0) $fatal(1, "cannot write %s", path);
    if (!$value$plusargs("vcm=%f", common_mode)) $fatal(1, "no +vcm=VOLTS");
    if (!$value$plusargs("warmup=%d", warmup)) warmup = 4;

    vin_p = common_mode + level_of(0) / 2.0;
    vin_n = common_mode - level_of(0) / 2.0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // the writes span two frames, which the warm-up conversions cover
    for (int i = 0; i < table_writes.size(); i += 2) begin
      @(negedge clk);
      cfg_we = 1'b1;
      cfg_addr = 5'(table_writes[i]);
      cfg_data = 8'(table_writes[i + 1]);
    end
    @(negedge clk);
    cfg_we = 1'b0;
  end

  // next input while tracking
  always @(posedge track) if (rst_n) begin
    sample_index++;
    if (sample_index < warmup + levels.size()) begin
      vin_p = common_mode + level_of(sample_index) / 2.0;
      vin_n = common_mode - level_of(sample_index) / 2.0;
    end
  end

  always @(posedge clk) if (valid) begin
    if (result_index >= warmup)
      $fdisplay(output_file, "%0d %0d %.9f %.9f", dout, model.coarse_code, model.vres_apply, model.vres_start);
    result_index++;
    if (result_index == warmup + levels.size()) begin
      $fclose(output_file);
      $finish;
    end
  end

endmodule
