// Real-number model of the Pecwin converter, from its followers to the encoder RTL.
`timescale 1ps/1fs

module pecwin_adc_model (
  input  real        vinp,   // volts, 0.6 V common mode
  input  real        vinn,
  input  logic       clk,
  input  logic       rst_n,
  output logic [6:0] therm,
  output logic [2:0] code,
  output logic       over,
  output logic       under
);

  // BLOCK FIGURES
  real vcm_in;              // input common mode
  real af, a2, a3;          // follower polynomial about vcm_in
  real drop [1:7];          // DC drop of an n-unit section
  real ts [1:7];            // section pole R C01
  real tm [1:7];            // mirror-input pole
  real g [1:7];             // cancellation Ki Ck / C01
  real trip;                // comparator trip point at its pins
  real decision;            // clock edge to SR-latch output, seconds
  real offset [0:6];        // trip point of each comparator, sp - sn
  bit  ready = 0;

  // UNIT TABLE
  function automatic integer units_plus(input integer k);
    return k + 1;
  endfunction

  function automatic integer units_minus(input integer k);
    return 7 - k;
  endfunction

  // FOLLOWER
  function automatic real follower(input real v);
    real u;
    u = v - vcm_in;
    return af * u + a2 * u * u + a3 * u * u * u;
  endfunction

  // DC AT THE COMPARATOR PINS
  function automatic real pin_difference(input integer k, input real vd);
    real sp, sn;
    sp = follower(vcm_in + vd / 2.0) - drop[units_plus(k)];
    sn = follower(vcm_in - vd / 2.0) - drop[units_minus(k)];
    return sp - sn;
  endfunction

  // INPUT AT WHICH COMPARATOR K TRIPS
  // The pin difference rises with the input, so the trip is bracketed by +-300 mV and
  // halved down to 1 uV.
  function automatic real dc_threshold(input integer k);
    real low, high, middle;
    low = -0.3;
    high = 0.3;
    if (pin_difference(k, low) > offset[k] || pin_difference(k, high) <= offset[k])
      $fatal(1, "model: comparator %0d does not trip within +-300 mV", k);
    while (high - low > 1e-6) begin
      middle = 0.5 * (low + high);
      if (pin_difference(k, middle) > offset[k]) high = middle;
      else low = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // PARAMETER FILE
  string found [$];

  function automatic bit has(input string name);
    foreach (found[i]) if (found[i] == name) return 1;
    return 0;
  endfunction
  string REQUIRED [0:5] = '{"vcm_in", "af", "a2", "a3", "trip", "decision"};

  function automatic void set_figure(input string name, input real value);
    integer n;
    if (name == "vcm_in") vcm_in = value;
    else if (name == "af") af = value;
    else if (name == "a2") a2 = value;
    else if (name == "a3") a3 = value;
    else if (name == "trip") trip = value;
    else if (name == "decision") decision = value;
    else if ($sscanf(name, "drop_%d", n) == 1 && n >= 1 && n <= 7) drop[n] = value;
    else if ($sscanf(name, "ts_%d", n) == 1 && n >= 1 && n <= 7) ts[n] = value;
    else if ($sscanf(name, "tm_%d", n) == 1 && n >= 1 && n <= 7) tm[n] = value;
    else if ($sscanf(name, "g_%d", n) == 1 && n >= 1 && n <= 7) g[n] = value;
    else return;
    found.push_back(name);
  endfunction

  task automatic read_figures;
    string path, line, name;
    integer handle, n;
    real value;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params=PATH");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "model: cannot open %s", path);
    while (!$feof(handle)) begin
      line = "";
      void'($fgets(line, handle));
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      if ($sscanf(line, "%s %f", name, value) != 2) $fatal(1, "model: garbled line '%s'", line);
      set_figure(name, value);
    end
    $fclose(handle);

    foreach (REQUIRED[i])
      if (!has(REQUIRED[i])) $fatal(1, "model: %s lacks %s", path, REQUIRED[i]);
    for (n = 1; n <= 7; n++)
      if (!has($sformatf("drop_%0d", n)) || !has($sformatf("ts_%0d", n))
          || !has($sformatf("tm_%0d", n)) || !has($sformatf("g_%0d", n)))
        $fatal(1, "model: %s lacks the figures of the %0d-unit section", path, n);
  endtask

  // SECTION RESPONSE
  // H(s) = (1 + s (tm + g ts)) / ((1 + s tm) (1 + s ts)) splits into a ts branch of weight
  // 1 + g ts / (tm - ts) and a tm branch of weight g ts / (ts - tm). Each branch is a
  // first-order lag. The input is held between events, so every branch is advanced exactly
  // from its last update whenever the input changes or a comparator samples. Sections
  // 0 to 6 are the + halves on fp and 7 to 13 the - halves on fn.
  integer units_of [0:13];
  real section_in [0:13];
  real lag_s [0:13], lag_m [0:13];
  real node [0:13];              // sp[k] at k, sn[k] at 7 + k
  real pole_s [0:13], pole_m [0:13], weight_s [0:13];
  real section_drop [0:13];
  real last_update;

  // DECAYS OF THE LAST TWO INTERVALS
  // A clocked input changes once a period, so the advances alternate between two
  // intervals. Both sets of decays are kept rather than taken anew at every advance.
  real kept_dt [0:1];
  real kept_s [0:1][0:13], kept_m [0:1][0:13];
  integer oldest;

  task settle_sections;
    integer i, n;
    for (i = 0; i < 14; i = i + 1) begin
      n = i < 7 ? units_plus(i) : units_minus(i - 7);
      units_of[i] = n;
      section_drop[i] = drop[n];
      pole_s[i] = ts[n];
      // equal poles make the split singular, so the mirror pole is moved by a part in 1e4
      pole_m[i] = (tm[n] > ts[n] * 0.9999 && tm[n] < ts[n] * 1.0001) ? ts[n] * 1.0001 : tm[n];
      weight_s[i] = 1.0 + g[n] * ts[n] / (pole_m[i] - ts[n]);
    end
    drive_sections();
    for (i = 0; i < 14; i = i + 1) begin
      lag_s[i] = section_in[i];
      lag_m[i] = section_in[i];
      node[i] = section_in[i];
    end
    last_update = $realtime;
    kept_dt[0] = -1.0;
    kept_dt[1] = -1.0;
    oldest = 0;
  endtask

  // PER-SECTION UPDATES
  // Icarus takes an array element several times slower by a loop variable than by a
  // constant, so the updates made at every event are written out for each section.
  `define PECWIN_EACH_SECTION(update) \
    `update(0) `update(1) `update(2) `update(3) `update(4) `update(5) `update(6) \
    `update(7) `update(8) `update(9) `update(10) `update(11) `update(12) `update(13)
  `define PECWIN_DRIVE(i) section_in[i] = (i < 7 ? fp : fn) - section_drop[i];
  `define PECWIN_LAGS_0(i) \
    lag_s[i] = section_in[i] + kept_s[0][i] * (lag_s[i] - section_in[i]); \
    lag_m[i] = section_in[i] + kept_m[0][i] * (lag_m[i] - section_in[i]);
  `define PECWIN_LAGS_1(i) \
    lag_s[i] = section_in[i] + kept_s[1][i] * (lag_s[i] - section_in[i]); \
    lag_m[i] = section_in[i] + kept_m[1][i] * (lag_m[i] - section_in[i]);
  `define PECWIN_NODE(i) node[i] = weight_s[i] * lag_s[i] + (1.0 - weight_s[i]) * lag_m[i];

  task drive_sections;
    real fp, fn;
    fp = follower(vinp);
    fn = follower(vinn);
    `PECWIN_EACH_SECTION(PECWIN_DRIVE)
  endtask

  // Only the lags are advanced here. The nodes are formed when a comparator samples.
  task advance_sections;
    real now, dt;
    integer i, slot;
    now = $realtime;
    dt = (now - last_update) * 1e-12;
    if (dt > 0.0) begin
      if (dt == kept_dt[0]) slot = 0;
      else if (dt == kept_dt[1]) slot = 1;
      else begin
        slot = oldest;
        oldest = 1 - oldest;
        kept_dt[slot] = dt;
        for (i = 0; i < 14; i = i + 1) begin
          kept_s[slot][i] = $exp(-dt / pole_s[i]);
          kept_m[slot][i] = $exp(-dt / pole_m[i]);
        end
      end
      if (slot == 0) begin
        `PECWIN_EACH_SECTION(PECWIN_LAGS_0)
      end else begin
        `PECWIN_EACH_SECTION(PECWIN_LAGS_1)
      end
      last_update = now;
    end
  endtask

  task update_nodes;
    `PECWIN_EACH_SECTION(PECWIN_NODE)
  endtask

  `undef PECWIN_EACH_SECTION
  `undef PECWIN_DRIVE
  `undef PECWIN_LAGS_0
  `undef PECWIN_LAGS_1
  `undef PECWIN_NODE

  initial begin
    read_figures();
    for (int k = 0; k < 7; k++) offset[k] = trip;
    therm = '0;
    settle_sections();
    ready = 1;
  end

  always @(vinp or vinn)
    if (ready) begin
      advance_sections();
      drive_sections();
    end

  // COMPARATORS
  // Each StrongARM decides on the rising edge and its SR latch shows the decision
  // one decision time later, holding it until the next one.
  always @(posedge clk) begin
    advance_sections();
    update_nodes();
    for (int k = 0; k < 7; k++)
      therm[k] <= #(decision * 1e12) (node[k] - node[7 + k] > offset[k]);
  end

  // ENCODER
  pecwin_encoder encoder (
    .clk   (clk),
    .rst_n (rst_n),
    .therm (therm),
    .code  (code),
    .over  (over),
    .under (under)
  );

endmodule
