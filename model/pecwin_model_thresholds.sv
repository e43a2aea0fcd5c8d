// Thresholds of the Pecwin model, by bisection on its DC decision and along a slow clocked ramp.
`timescale 1ps/1fs

module pecwin_model_thresholds;

  localparam real PERIOD = 5e-9;
  localparam real RAMP_START = -0.13;
  localparam real RAMP_STEP = 50e-6;
  localparam integer RAMP_POINTS = 5201;
  localparam integer LATENCY = 2;  // rising edges from sampling to the registered code

  real vinp = 0.6, vinn = 0.6;
  logic clk = 0, rst_n = 0;
  wire [6:0] therm;
  wire [2:0] code;
  wire over, under;

  pecwin_adc_model model (.*);

  always #(PERIOD * 0.5e12) clk = ~clk;

  // DC THRESHOLDS
  // The decision of comparator k rises with the input, so the trip is bracketed by the
  // window and halved down to 1 uV.
  function automatic real dc_threshold(input integer k);
    real low, high, middle;
    low = -0.3;
    high = 0.3;
    if (model.pin_difference(k, low) > model.offset[k] || model.pin_difference(k, high) <= model.offset[k])
      $fatal(1, "model: comparator %0d does not trip within +-300 mV", k);
    while (high - low > 1e-6) begin
      middle = 0.5 * (low + high);
      if (model.pin_difference(k, middle) > model.offset[k]) high = middle;
      else low = middle;
    end
    return 0.5 * (low + high);
  endfunction

  task automatic apply(input real vd);
    vinp = model.vcm_in + vd / 2.0;
    vinn = model.vcm_in - vd / 2.0;
  endtask

  real threshold [0:6];
  real ramp_threshold [0:6];
  real input_at [0:RAMP_POINTS + LATENCY];
  real worst;
  integer seen [0:6];
  integer last_code;

  initial begin
    wait (model.ready);
    for (int k = 0; k < 7; k++) begin
      threshold[k] = dc_threshold(k);
      seen[k] = 0;
    end

    // SLOW RAMP
    // One conversion a step, slow enough that the section lag is a small part of a step.
    apply(RAMP_START);
    repeat (8) @(posedge clk);
    rst_n = 1;
    repeat (4) @(posedge clk);
    last_code = 0;
    for (int i = 0; i < RAMP_POINTS + LATENCY; i++) begin
      input_at[i] = RAMP_START + RAMP_STEP * (i < RAMP_POINTS ? i : RAMP_POINTS - 1);
      apply(input_at[i]);
      @(posedge clk);
      #1;
      if (i >= LATENCY) begin
        if (code < last_code) $fatal(1, "model: code falls from %0d to %0d on the ramp", last_code, code);
        for (int k = 0; k < 7; k++)
          if (!seen[k] && code > k) begin
            seen[k] = 1;
            ramp_threshold[k] = input_at[i - LATENCY];
          end
        last_code = code;
      end
    end

    worst = 0.0;
    for (int k = 0; k < 7; k++) begin
      if (!seen[k]) $fatal(1, "model: code %0d never appears on the ramp", k + 1);
      $display("threshold_%0d = %.8f", k, threshold[k]);
      $display("ramp_threshold_%0d = %.8f", k, ramp_threshold[k]);
      if ($abs(ramp_threshold[k] - threshold[k]) > worst) worst = $abs(ramp_threshold[k] - threshold[k]);
    end
    $display("ramp_agreement = %.8f", worst);
    $finish;
  end

endmodule
