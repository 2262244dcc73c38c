`timescale 1ps / 1ps

module adc_model (
  input  real         vin_p,
  input  real         vin_n,
  input  logic        track,
  input  logic        rechg,
  input  logic        range_hiz,
  input  logic        cclk,
  input  logic [5:0]  csw,
  input  logic        clk_cmp,
  input  logic [14:0] seg_p,
  input  logic [14:0] seg_n,
  input  logic [6:0]  fine_p,
  input  logic [6:0]  fine_n,
  input  logic [6:0]  aux,
  output logic        cmp_p,
  output logic        cmp_n,
  output logic        ccmp_p,
  output logic        ccmp_n
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI = 3.14159265358979;

  // options
  string parameter_file;
  bit noise_on;
  bit ideal_switch;
  bit ideal_reservoir;
  real common_mode;
  real recharge_tau;
  longint unsigned seed;

  // corner and block parameters
  real vref;
  real temperature;
  real unit_c;
  real segment_c [15];
  real fine_c [7];
  real dummy_c;
  real top_parasitic_c;
  real range_c;
  real aux_c [7];
  real reservoir_c;
  real drop_cleared [16];
  real drop_aux [7];
  real driver_charge [7];
  real driver_charge_raised [7];
  real comparator_noise;
  real comparator_offset;
  real comparator_threshold;
  real comparator_delay;
  real coarse_threshold [15];
  real switch_a [4];
  real range_a [4];

  // derived capacitances
  real total_c;
  real sampled_c;

  // charge the bottom-plate drivers take beyond the capacitances, per coarse code and aux bit
  real extra_drop_code [16];
  real extra_drop_aux [7];

  // state of the floating nodes
  real charge_top_p;
  real charge_top_n;
  real charge_reservoir;
  real raised_p;
  real raised_n;
  real range_bottom_p;
  real range_bottom_n;
  real aux_on;
  logic [6:0] fine_raised_p;
  logic [6:0] fine_raised_n;
  real top_p;
  real top_n;
  real vres;

  // observed per conversion
  real input_sampled;
  real vres_start;
  real vres_apply;
  int coarse_code;
  int comparisons;
  real recharge_start;

  real values [string];

  // parameter file

  function automatic string trim(string text);
    int first = 0;
    int last = text.len() - 1;
    while (first <= last && (text[first] == " " || text[first] == "\t" || text[first] == "\n" || text[first] == "\r"))
      first++;
    while (last >= first && (text[last] == " " || text[last] == "\t" || text[last] == "\n" || text[last] == "\r"))
      last--;
    return first > last ? "" : text.substr(first, last);
  endfunction

  function automatic void read_parameters(string path);
    int file;
    int line_number = 0;
    string line;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot read the model parameters %s", path);
    while ($fgets(line, file) > 0) begin
      string name;
      string text;
      string rest;
      real value;
      int equals = -1;
      int fields;
      line_number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = i == 0 ? "" : line.substr(0, i - 1);
          break;
        end
      line = trim(line);
      if (line.len() == 0) continue;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "=") begin
          equals = i;
          break;
        end
      if (equals < 1 || equals == line.len() - 1)
        $fatal(1, "%s line %0d is not name = value: %s", path, line_number, line);
      name = trim(line.substr(0, equals - 1));
      text = trim(line.substr(equals + 1, line.len() - 1));
      fields = $sscanf(text, "%f%s", value, rest);
      if (text.len() == 0 || !(fields == 1 || fields == -1))
        $fatal(1, "%s line %0d has no number: %s", path, line_number, line);
      values[name] = value;
    end
    $fclose(file);
  endfunction

  function automatic real value_of(string name);
    if (!values.exists(name)) $fatal(1, "%s lacks %s", parameter_file, name);
    return values[name];
  endfunction

  function automatic string indexed(string name, int i);
    return $sformatf("%s_%0d", name, i);
  endfunction

  // seeded noise, xorshift64* and box-muller

  function automatic real uniform();
    seed ^= seed >> 12;
    seed ^= seed << 25;
    seed ^= seed >> 27;
    return (real'((seed * 64'd2685821657736338717) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian(real sigma);
    if (!noise_on) return 0.0;
    return sigma * $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
  endfunction

  // charge conservation on top_p, top_n and vres

  function automatic real raised(logic [14:0] segments, logic [6:0] fine);
    real sum = 0.0;
    for (int i = 0; i < 15; i++)
      if (segments[i]) sum += segment_c[i];
    for (int i = 0; i < 7; i++)
      if (fine[i]) sum += fine_c[i];
    return sum;
  endfunction

  function automatic real aux_capacitance(logic [6:0] code);
    real sum = 0.0;
    for (int i = 0; i < 7; i++)
      if (code[i]) sum += 2.0 * aux_c[i];
    return sum;
  endfunction

  // voltages from the charges:
  // C_T top - C_up vres - C_range v_range = Q_top, (C_R + C_aux) vres + sum C_up (vres - top) = Q_res
  function automatic void settle();
    real held_p = charge_top_p + range_c * range_bottom_p;
    real held_n = charge_top_n + range_c * range_bottom_n;
    real load = reservoir_c + aux_on + raised_p * (1.0 - raised_p / total_c) + raised_n * (1.0 - raised_n / total_c);
    vres = (charge_reservoir + raised_p * held_p / total_c + raised_n * held_n / total_c) / load;
    if (ideal_reservoir) vres = vref;
    top_p = (held_p + raised_p * vres) / total_c;
    top_n = (held_n + raised_n * vres) / total_c;
  endfunction

  function automatic void store();
    charge_top_p = total_c * top_p - raised_p * vres - range_c * range_bottom_p;
    charge_top_n = total_c * top_n - raised_n * vres - range_c * range_bottom_n;
    charge_reservoir = (reservoir_c + aux_on) * vres + raised_p * (vres - top_p) + raised_n * (vres - top_n);
  endfunction

  // charge the output stages of newly raised fine bits take from vres besides their capacitors,
  // linear in the side's raised segments between the two measured ends
  function automatic real driver_draw(logic [6:0] rising, logic [14:0] segments);
    real share = $countones(segments) / 15.0;
    real sum = 0.0;
    for (int i = 0; i < 7; i++)
      if (rising[i]) sum += driver_charge[i] + (driver_charge_raised[i] - driver_charge[i]) * share;
    return sum;
  endfunction

  // bottom plates leaving ground for vres bring the charge they held against their top plate
  function automatic void raise_bottoms(real up_p, real up_n, real aux_up);
    charge_reservoir -= (up_p - raised_p) * top_p + (up_n - raised_n) * top_n;
    raised_p = up_p;
    raised_n = up_n;
    aux_on = aux_up;
    settle();
  endfunction

  // held range bottom plate of one side, about the input's common mode
  function automatic real range_held(real centre, real side_input);
    real u = side_input - centre;
    if (ideal_switch) return side_input;
    return centre + range_a[0] + range_a[1] * u + range_a[2] * u ** 2 + range_a[3] * u ** 3;
  endfunction

  // sampled top plates: the switch's tracking and kT/C on each side, with the range
  // capacitors' bottom plates held near the input until range_hiz falls
  function automatic void sample(real input_p, real input_n);
    real difference = input_p - input_n;
    real centre = (input_p + input_n) / 2.0;
    real held = difference;
    real ktc = $sqrt(BOLTZMANN * (temperature + 273.15) / total_c);
    if (!ideal_switch)
      held = switch_a[0] + switch_a[1] * difference + switch_a[2] * difference ** 2 + switch_a[3] * difference ** 3;
    top_p = centre + held / 2.0 + gaussian(ktc);
    top_n = centre - held / 2.0 + gaussian(ktc);
    range_bottom_p = range_held(centre, input_p);
    range_bottom_n = range_held(centre, input_n);
    charge_top_p = total_c * top_p - range_c * range_bottom_p;
    charge_top_n = total_c * top_n - range_c * range_bottom_n;
    raised_p = 0.0;
    raised_n = 0.0;
    settle();
  endfunction

  function automatic void ground_range_bottoms();
    range_bottom_p = 0.0;
    range_bottom_n = 0.0;
    settle();
  endfunction

  // drop of the reservoir by the capacitances alone, at zero differential input
  function automatic real capacitive_drop(int code, logic [6:0] aux_code);
    logic [14:0] up_n = 15'((1 << code) - 1);
    logic [14:0] up_p = 15'((1 << (15 - code)) - 1);
    real drop;
    bit ideal = ideal_reservoir;
    bit noisy = noise_on;
    ideal_reservoir = 0;
    noise_on = 0;
    aux_on = 0.0;
    vres = vref;
    charge_reservoir = reservoir_c * vref;
    sample(common_mode, common_mode);
    ground_range_bottoms();
    raise_bottoms(raised(up_p, '0), raised(up_n, '0), aux_capacitance(aux_code));
    drop = vref - vres;
    ideal_reservoir = ideal;
    noise_on = noisy;
    return drop;
  endfunction

  function automatic void initialise();
    noise_on = 1;
    if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "no +params=FILE for the model");
    if ($test$plusargs("noise_off")) noise_on = 0;
    ideal_switch = $test$plusargs("ideal_switch");
    ideal_reservoir = $test$plusargs("ideal_reservoir");
    if (!$value$plusargs("vcm=%f", common_mode)) $fatal(1, "no +vcm=VOLTS for the model");
    if (!$value$plusargs("recharge_tau=%f", recharge_tau)) $fatal(1, "no +recharge_tau=SECONDS for the model");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    seed = seed * 64'd6364136223846793005 + 64'd1442695040888963407;

    read_parameters(parameter_file);
    vref = value_of("vref");
    void'(value_of("vdd"));
    temperature = value_of("temperature");
    unit_c = value_of("unit_f");
    for (int i = 0; i < 15; i++) segment_c[i] = value_of(indexed("segment_f", i));
    for (int i = 0; i < 7; i++) fine_c[i] = value_of(indexed("fine_f", i));
    dummy_c = value_of("dummy_f");
    top_parasitic_c = value_of("top_parasitic_f");
    range_c = value_of("range_f");
    for (int i = 0; i < 7; i++) aux_c[i] = value_of(indexed("aux_f", i));
    reservoir_c = value_of("reservoir_f");
    for (int i = 0; i < 16; i++) drop_cleared[i] = value_of(indexed("drop_cleared_v", i));
    for (int i = 0; i < 7; i++) drop_aux[i] = value_of(indexed("drop_aux_v", i));
    for (int i = 0; i < 7; i++) driver_charge[i] = value_of(indexed("driver_q", i));
    for (int i = 0; i < 7; i++) driver_charge_raised[i] = value_of(indexed("driver_q_raised", i));
    comparator_noise = value_of("comparator_noise_v");
    comparator_offset = value_of("comparator_offset_v");
    comparator_threshold = value_of("comparator_threshold_v");
    comparator_delay = value_of("comparator_delay_s");
    for (int i = 0; i < 15; i++) coarse_threshold[i] = value_of(indexed("coarse_threshold_v", i));
    for (int i = 0; i < 4; i++) switch_a[i] = value_of($sformatf("switch_a%0d", i));
    for (int i = 0; i < 4; i++) range_a[i] = value_of($sformatf("range_a%0d", i));

    total_c = dummy_c + top_parasitic_c;
    for (int i = 0; i < 15; i++) total_c += segment_c[i];
    for (int i = 0; i < 7; i++) total_c += fine_c[i];
    sampled_c = total_c - range_c;

    for (int c = 0; c < 16; c++)
      extra_drop_code[c] = drop_cleared[c] - capacitive_drop(c, '0);
    for (int b = 0; b < 7; b++)
      extra_drop_aux[b] = drop_aux[b] - (capacitive_drop(7, 7'(1 << b)) - capacitive_drop(7, '0));

    vres = vref;
    charge_reservoir = reservoir_c * vref;
    aux_on = 0.0;
    raised_p = 0.0;
    raised_n = 0.0;
    fine_raised_p = '0;
    fine_raised_n = '0;
    range_bottom_p = 0.0;
    range_bottom_n = 0.0;
    cmp_p = 0;
    cmp_n = 0;
    ccmp_p = 0;
    ccmp_n = 0;
  endfunction

  initial initialise();

  // differential input of one lsb, for benches
  function automatic real lsb();
    return unit_c * vref / sampled_c;
  endfunction

  // sample edge
  always @(negedge track) begin
    input_sampled = vin_p - vin_n;
    sample(vin_p, vin_n);
  end

  always @(negedge range_hiz) if (!track) ground_range_bottoms();

  // recharge through the switch between conversions; the reservoir sits alone on vres then
  always @(posedge rechg) recharge_start = $realtime;

  always @(negedge rechg) begin
    automatic real open = ($realtime - recharge_start) * 1e-12;
    vres = vref + (vres - vref) * $exp(-open / recharge_tau);
    if (ideal_reservoir) vres = vref;
    charge_reservoir = reservoir_c * vres;
    vres_start = vres;
  end

  // bottom-plate switching, monotonic from ground to vres
  always @(seg_p or seg_n or fine_p or fine_n or aux) begin
    if (!track) begin
      automatic bit apply = raised_p + raised_n == 0.0 && (seg_p != '0 || seg_n != '0);
      charge_reservoir -= driver_draw(fine_p & ~fine_raised_p, seg_p) + driver_draw(fine_n & ~fine_raised_n, seg_n);
      raise_bottoms(raised(seg_p, fine_p), raised(seg_n, fine_n), aux_capacitance(aux));
      if (apply) begin
        automatic real extra = extra_drop_code[$countones(seg_n)];
        for (int b = 0; b < 7; b++)
          if (aux[b]) extra += extra_drop_aux[b];
        if (!ideal_reservoir) vres -= extra * vres_start / vref;
        top_p = (charge_top_p + raised_p * vres) / total_c;
        top_n = (charge_top_n + raised_n * vres) / total_c;
        store();
        vres_apply = vres;
        coarse_code = $countones(seg_n);
        comparisons = 0;
      end
    end else begin
      raised_p = 0.0;
      raised_n = 0.0;
      aux_on = 0.0;
    end
    fine_raised_p = fine_p;
    fine_raised_n = fine_n;
  end

  // coarse quantizer: a binary search over its thresholds, the path read from csw
  always @(posedge cclk) begin
    automatic int decided = int'(csw[5] | csw[2]) + int'(csw[4] | csw[1]) + int'(csw[3] | csw[0]);
    automatic int path = int'({csw[5], csw[4], csw[3]}) >> (3 - decided);
    automatic int index = path * (1 << (4 - decided)) + (1 << (3 - decided)) - 1;
    automatic bit decision = input_sampled > coarse_threshold[index];
    ccmp_p <= decision;
    ccmp_n <= !decision;
  end

  // main comparator with its output latch; the in-circuit threshold is given at coarse code 0
  // and mirrors about the comparator's own offset at code 15, so it is taken linear in between
  function automatic real threshold(int code);
    return comparator_offset + (comparator_threshold - comparator_offset) * (15.0 - 2.0 * code) / 15.0;
  endfunction

  always @(posedge clk_cmp) begin
    automatic bit decision = top_p - top_n + gaussian(comparator_noise) > threshold(coarse_code);
    comparisons++;
    cmp_p <= #(comparator_delay * 1s) decision;
    cmp_n <= #(comparator_delay * 1s) !decision;
  end

endmodule
