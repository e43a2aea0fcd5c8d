// Yield of the Pecwin model over drawn converters, from input-referred threshold sigmas.
`timescale 1ps/1fs

module pecwin_yield;

  localparam real PERIOD = 5e-9;
  localparam real RAMP_STEP = 0.5e-3;     // 0.02 LSB of DNL resolution
  localparam real RAMP_MARGIN = 0.04;     // beyond the outer nominal thresholds, 8 sigma
  localparam real RAMP_GUARD = 4e-3;      // beyond the outer drawn thresholds of a converter
  localparam integer LATENCY = 2;  // rising edges from sampling to the registered code
  localparam real DRAW_SCALE = 1e6;  // $dist_normal returns integers

  real vinp = 0.6, vinn = 0.6;
  logic clk = 0, rst_n = 0;
  wire [6:0] therm;
  wire [2:0] code;
  wire over, under;

  pecwin_adc_model model (.*);

  always #(PERIOD * 0.5e12) clk = ~clk;

  // YIELD FIGURES
  real threshold [0:6];
  real sigma_section [0:6];
  real sigma_comparator;
  integer converters, seed;
  string found [$];

  function automatic bit has(input string name);
    foreach (found[i]) if (found[i] == name) return 1;
    return 0;
  endfunction

  task automatic read_yield_figures;
    string path, line, name;
    integer handle, k;
    real value;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "yield: no +params=PATH");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "yield: cannot open %s", path);
    while (!$feof(handle)) begin
      line = "";
      void'($fgets(line, handle));
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      if ($sscanf(line, "%s %f", name, value) != 2) $fatal(1, "yield: garbled line '%s'", line);
      if ($sscanf(name, "threshold_%d", k) == 1 && k >= 0 && k <= 6) threshold[k] = value;
      else if ($sscanf(name, "sigma_section_%d", k) == 1 && k >= 0 && k <= 6) sigma_section[k] = value;
      else if (name == "sigma_comparator") sigma_comparator = value;
      else if (name == "converters") converters = $rtoi(value);
      else if (name == "seed") seed = $rtoi(value);
      else continue;
      found.push_back(name);
    end
    $fclose(handle);

    for (k = 0; k < 7; k++)
      if (!has($sformatf("threshold_%0d", k)) || !has($sformatf("sigma_section_%0d", k)))
        $fatal(1, "yield: %s lacks the figures of comparator %0d", path, k);
    if (!has("sigma_comparator") || !has("converters") || !has("seed"))
      $fatal(1, "yield: %s lacks sigma_comparator, converters or seed", path);
    if (converters < 1) $fatal(1, "yield: no converters to draw");
  endtask

  // TRIP AT A GIVEN THRESHOLD
  // The drawn threshold is referred to the input, so it is carried to the comparator pins
  // through the model's own followers and sections.
  task automatic place_threshold(input integer k, input real vd);
    model.offset[k] = model.pin_difference(k, vd);
  endtask

  function automatic real draw_normal;
    return $dist_normal(seed, 0, $rtoi(DRAW_SCALE)) / DRAW_SCALE;
  endfunction

  task automatic apply(input real vd);
    vinp = model.vcm_in + vd / 2.0;
    vinn = model.vcm_in - vd / 2.0;
  endtask

  // ONE CONVERTER ON THE RAMP
  integer count [0:7];
  bit monotonic;
  real worst_dnl;

  real ramp_start;
  integer ramp_points;

  // Every converter keeps the points of one ramp, but runs only those from RAMP_GUARD below
  // its lowest drawn threshold to RAMP_GUARD above its highest. Beyond them every comparator
  // decides alike, so the points left out hold only codes 0 and 7 and no step down.
  task automatic convert_ramp(input real lowest, input real highest);
    integer last_code, first, last;
    first = $rtoi($floor((lowest - RAMP_GUARD - ramp_start) / RAMP_STEP));
    last = $rtoi($ceil((highest + RAMP_GUARD - ramp_start) / RAMP_STEP));
    if (first < 0) first = 0;
    if (last > ramp_points - 1) last = ramp_points - 1;
    for (int c = 0; c < 8; c++) count[c] = 0;
    monotonic = 1;
    apply(ramp_start + RAMP_STEP * first);
    repeat (LATENCY + 1) @(posedge clk);
    #1;
    last_code = code;
    for (int i = first; i <= last; i++) begin
      apply(ramp_start + RAMP_STEP * i);
      @(posedge clk);
      #1;
      if (i >= first + LATENCY) begin
        if (code < last_code) monotonic = 0;
        count[code]++;
        last_code = code;
      end
    end
    // the last LATENCY conversions of the ramp are read at its top
    repeat (LATENCY) begin
      @(posedge clk);
      #1;
      if (code < last_code) monotonic = 0;
      count[code]++;
      last_code = code;
    end
  endtask

  function automatic real inner_dnl_worst;
    real lsb, dnl, worst;
    lsb = 0.0;
    for (int c = 1; c <= 6; c++) lsb += count[c];
    lsb = lsb / 6.0;
    worst = 0.0;
    if (lsb <= 0.0) return 1e9;
    for (int c = 1; c <= 6; c++) begin
      dnl = count[c] / lsb - 1.0;
      if ($abs(dnl) > $abs(worst)) worst = dnl;
    end
    return worst;
  endfunction

  integer good, in_order;
  real lowest, highest;
  real drawn, drawn_lowest, drawn_highest;
  real dnl;

  initial begin
    wait (model.ready);
    read_yield_figures();
    // RAMP SPAN
    lowest = threshold[0];
    highest = threshold[0];
    for (int k = 1; k < 7; k++) begin
      if (threshold[k] < lowest) lowest = threshold[k];
      if (threshold[k] > highest) highest = threshold[k];
    end
    ramp_start = lowest - RAMP_MARGIN;
    ramp_points = $rtoi((highest - lowest + 2.0 * RAMP_MARGIN) / RAMP_STEP) + 1;

    repeat (4) @(posedge clk);
    rst_n = 1;

    good = 0;
    in_order = 0;
    worst_dnl = 0.0;
    for (int i = 0; i < converters; i++) begin
      for (int k = 0; k < 7; k++) begin
        drawn = threshold[k] + sigma_comparator * draw_normal() + sigma_section[k] * draw_normal();
        place_threshold(k, drawn);
        if (k == 0 || drawn < drawn_lowest) drawn_lowest = drawn;
        if (k == 0 || drawn > drawn_highest) drawn_highest = drawn;
      end
      convert_ramp(drawn_lowest, drawn_highest);
      dnl = inner_dnl_worst();
      if ($abs(dnl) > $abs(worst_dnl)) worst_dnl = dnl;
      if (monotonic) in_order++;
      if (monotonic && $abs(dnl) < 1.0) good++;
    end

    $display("converters = %0d", converters);
    $display("monotonic = %0d", in_order);
    $display("good = %0d", good);
    $display("worst_dnl_lsb = %.4f", worst_dnl);
    $display("yield_pct = %.2f", 100.0 * good / converters);
    $finish;
  end

endmodule
