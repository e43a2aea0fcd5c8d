// Codes of one Pecwin model converter along a slow ramp or a sine, for its DNL and INL.
`timescale 1ps/1fs

module pecwin_linearity;

  localparam real PERIOD = 5e-9;
  localparam integer LATENCY = 2;      // rising edges from sampling to the registered code
  localparam real RAMP_START = -0.13;
  localparam real RAMP_STEP = 20e-6;   // 0.0008 LSB a conversion
  localparam integer RAMP_POINTS = 13001;
  localparam integer SINE_POINTS = 65536;
  localparam integer SINE_CYCLES = 1031;  // prime, so every sample falls on a new phase
  localparam real SINE_AMPLITUDE = 0.11;  // past both outer thresholds at every corner
  localparam integer SINE_STEPS = 4;      // input updates a clock period
  localparam real DRAW_SCALE = 1e6;

  real vinp = 0.6, vinn = 0.6;
  logic clk = 0, rst_n = 0;
  wire [6:0] therm;
  wire [2:0] code;
  wire over, under;

  pecwin_adc_model model (.*);

  always #(PERIOD * 0.5e12) clk = ~clk;

  task automatic apply(input real vd);
    vinp = model.vcm_in + vd / 2.0;
    vinn = model.vcm_in - vd / 2.0;
  endtask

  // DRAWN THRESHOLDS
  real sigma_section [0:6];
  real sigma_comparator;
  integer draw, draw_seed, found;

  task automatic read_sigmas(input string path);
    string line, name;
    integer handle, k;
    real value;
    found = 0;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "linearity: cannot open %s", path);
    while (!$feof(handle)) begin
      line = "";
      void'($fgets(line, handle));
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      if ($sscanf(line, "%s %f", name, value) != 2) $fatal(1, "linearity: garbled line '%s'", line);
      if ($sscanf(name, "sigma_section_%d", k) == 1 && k >= 0 && k <= 6) begin
        sigma_section[k] = value;
        found++;
      end else if (name == "sigma_comparator") begin
        sigma_comparator = value;
        found++;
      end
    end
    $fclose(handle);
    if (found != 8) $fatal(1, "linearity: %s lacks the comparator or section sigmas", path);
  endtask

  function automatic real draw_normal;
    return $dist_normal(draw_seed, 0, $rtoi(DRAW_SCALE)) / DRAW_SCALE;
  endfunction

  // RUNS
  string path, mode, out;
  integer handle, points;
  real sampled [0:SINE_POINTS + LATENCY];
  real target, phase, pi;

  initial begin
    pi = 4.0 * $atan(1.0);
    wait (model.ready);
    if (!$value$plusargs("params=%s", path)) $fatal(1, "linearity: no +params=PATH");
    if (!$value$plusargs("mode=%s", mode) || (mode != "ramp" && mode != "sine"))
      $fatal(1, "linearity: +mode=ramp or +mode=sine");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "linearity: no +out=PATH");
    if (!$value$plusargs("draw=%d", draw)) draw = 0;
    draw_seed = draw;

    if (draw != 0) begin
      read_sigmas(path);
      for (int k = 0; k < 7; k++) begin
        target = model.dc_threshold(k) + sigma_comparator * draw_normal()
                 + sigma_section[k] * draw_normal();
        model.offset[k] = model.pin_difference(k, target);
      end
    end
    for (int k = 0; k < 7; k++) $display("threshold_%0d = %.8f", k, model.dc_threshold(k));

    handle = $fopen(out, "w");
    if (handle == 0) $fatal(1, "linearity: cannot write %s", out);
    $fdisplay(handle, "# %s, %s, draw %0d, input sampled (V) and its code", path, mode, draw);

    apply(mode == "ramp" ? RAMP_START : 0.0);
    repeat (8) @(posedge clk);
    rst_n = 1;
    repeat (4) @(posedge clk);

    // One input a conversion on the ramp; the sine is stepped SINE_STEPS times a period,
    // clear of the sampling edge.
    points = mode == "ramp" ? RAMP_POINTS : SINE_POINTS;
    for (int i = 0; i < points + LATENCY; i++) begin
      if (mode == "ramp") begin
        sampled[i] = RAMP_START + RAMP_STEP * (i < points ? i : points - 1);
        #1 apply(sampled[i]);
        @(posedge clk);
      end else begin
        sampled[i] = SINE_AMPLITUDE * $sin(2.0 * pi * SINE_CYCLES * i / SINE_POINTS);
        for (int step = 1; step <= SINE_STEPS; step++) begin
          phase = 2.0 * pi * SINE_CYCLES * (i - 1.0 + step * 1.0 / SINE_STEPS) / SINE_POINTS;
          #(PERIOD * 1e12 / SINE_STEPS - (step == 1 ? 1 : 0));
          apply(SINE_AMPLITUDE * $sin(phase));
        end
        @(posedge clk);
      end
      #1;
      if (i >= LATENCY) $fdisplay(handle, "%.9f %0d", sampled[i - LATENCY], code);
    end
    $fclose(handle);
    $display("conversions = %0d", points);
    $finish;
  end

endmodule
