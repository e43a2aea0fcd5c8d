// Self-checking testbench of the encoder inside the real-number model, with a reset test.
`timescale 1ps/1fs

module encoder_bench;

  localparam real PERIOD = 5000.0;         // ps, 200 MS/s
  localparam real STEP = 100.0;            // ps between input updates
  localparam real COMMON_MODE = 0.6;
  localparam real BAND_FLOOR = 0.5e-3;     // V
  localparam real LAG = 1e-9;              // s, delay of the model's input path
  localparam int  MAX_REPORTS = 40;
  localparam int  MAX_EDGES = 20000;

  typedef enum int {IGNORED, ANALOG, WORD} conversion_kind;

  real vinp = COMMON_MODE;
  real vinn = COMMON_MODE;
  logic clk = 1'b0;
  logic rst_n;
  logic [6:0] therm;
  logic [2:0] code;
  logic over, under;

  pecwin_adc_model dut (
    .vinp(vinp), .vinn(vinn), .clk(clk), .rst_n(rst_n),
    .therm(therm), .code(code), .over(over), .under(under)
  );

  always #(PERIOD / 2) clk = ~clk;

  // INPUT AND MODE
  real difference = 0.0;                   // V, vinp - vinn
  real slope = 0.0;                        // V/s
  conversion_kind mode = IGNORED;

  task automatic apply(input real level, input real rate);
    difference = level;
    slope = rate;
    vinp = COMMON_MODE + level / 2;
    vinn = COMMON_MODE - level / 2;
  endtask

  // MODEL THRESHOLDS
  // Each comparator's threshold referred to the input, found by bisection on the
  // model's own DC decision, so the expected codes do not depend on the encoder.
  real threshold [0:6];

  function automatic real trip_margin(input int k, input real level);
    return dut.pin_difference(k, level) - dut.offset[k];
  endfunction

  task automatic find_thresholds;
    real low, high, middle;
    for (int k = 0; k < 7; k++) begin
      low = -0.5;
      high = 0.5;
      if (trip_margin(k, low) >= 0.0 || trip_margin(k, high) <= 0.0)
        $fatal(1, "comparator %0d does not trip between -500 and +500 mV", k);
      repeat (40) begin
        middle = 0.5 * (low + high);
        if (trip_margin(k, middle) > 0.0) high = middle;
        else low = middle;
      end
      threshold[k] = 0.5 * (low + high);
      $display("threshold of comparator %0d: %.3f mV", k, 1e3 * threshold[k]);
      if (k > 0 && threshold[k] <= threshold[k - 1])
        $fatal(1, "model thresholds not in order at comparator %0d", k);
    end
  endtask

  function automatic int codes_below(input real level);
    int count = 0;
    for (int k = 0; k < 7; k++)
      if (threshold[k] < level) count++;
    return count;
  endfunction

  // BUBBLE REFERENCE
  // A bit survives when at least two of itself and its neighbours are set. The
  // word is extended with a 1 below bit 0 and a 0 above bit 6. Every place where a
  // surviving 1 is followed by a 0 names a code, and those codes are OR-ed, so a
  // thermometer gives its count of ones.
  function automatic int majority_code(input logic [6:0] word);
    logic [8:0] extended;
    logic [8:0] kept;
    int votes, result = 0;
    extended = {1'b0, word, 1'b1};
    kept = extended;
    for (int k = 1; k <= 7; k++) begin
      votes = extended[k - 1] + extended[k] + extended[k + 1];
      kept[k] = (votes >= 2);
    end
    for (int c = 0; c <= 7; c++)
      if (kept[c] && !kept[c + 1]) result = result | c;
    return result;
  endfunction

  // Words with bubbles and their codes worked by hand (bit 6 on the left)
  localparam int HAND_WORDS = 16;
  logic [6:0] hand_word [HAND_WORDS] = '{
    7'b0000000, 7'b1111111, 7'b0001111, 7'b0000110, 7'b0010111, 7'b0001011,
    7'b0000101, 7'b0011011, 7'b0111101, 7'b1000000, 7'b1111110, 7'b0111111,
    7'b0000001, 7'b1011111, 7'b0101010, 7'b0000010
  };
  int hand_code [HAND_WORDS] = '{0, 7, 4, 3, 4, 3, 2, 5, 6, 0, 7, 6, 1, 6, 7, 1};

  // EXPECTATIONS
  // Conversion n is sampled on rising edge n, captured on the falling edge after it,
  // registered on the falling edge 1.5 periods after it and read just before rising
  // edge n + 2, where the controller takes it.
  int edge_index = -1;
  conversion_kind kind [0:MAX_EDGES - 1];
  real sampled [0:MAX_EDGES - 1];
  real band [0:MAX_EDGES - 1];
  logic [6:0] forced [0:MAX_EDGES - 1];
  real captured_at [0:MAX_EDGES - 1];
  real reset_last_low = 0.0;              // ps, the last time rst_n was seen low

  always @(rst_n) reset_last_low = $realtime;

  always @(negedge clk) if (edge_index >= 0) captured_at[edge_index] = $realtime;

  always @(posedge clk) begin
    edge_index++;
    if (edge_index >= MAX_EDGES) $fatal(1, "more than %0d clock edges", MAX_EDGES);
    kind[edge_index] = (mode == ANALOG && rst_n === 1'b1) ? ANALOG : IGNORED;
    sampled[edge_index] = difference;
    band[edge_index] = BAND_FLOOR + LAG * (slope < 0.0 ? -slope : slope);
  end

  // CHECKS
  int failures = 0;
  int unknown_outputs = 0;
  int conversions = 0;
  int reports = 0;

  function automatic string flags_text;
    return $sformatf("over %b, under %b", over, under);
  endfunction

  task automatic fail(input string text);
    failures++;
    if (reports < MAX_REPORTS) $display("FAIL at %.3f ns: %s", $realtime / 1000.0, text);
    else if (reports == MAX_REPORTS) $display("further failures not listed");
    reports++;
  endtask

  task automatic check_range(input int low, input int high, input string source);
    conversions++;
    if (code < low || code > high || over !== (code == 3'd7) || under !== (code == 3'd0)) begin
      if (low == high)
        fail($sformatf("%s, expected %0d, got %0d (%s)", source, low, code, flags_text()));
      else
        fail($sformatf("%s, expected %0d or %0d, got %0d (%s)", source, low, high, code, flags_text()));
    end
  endtask

  // A conversion whose capture met a low rst_n, or which a reset met later, must leave
  // the outputs in their reset state.
  always @(negedge clk) begin
    int n, low, high;
    #(PERIOD / 2 - STEP / 4);
    n = edge_index - 1;
    if (rst_n !== 1'b0 && rst_n !== 1'b1) begin
      // before the reset is first asserted
    end else if (^{code, over, under} === 1'bx) begin
      unknown_outputs++;
      if (reports < MAX_REPORTS)
        $display("UNKNOWN at %.3f ns: code %b, %s", $realtime / 1000.0, code, flags_text());
      reports++;
    end else if (rst_n === 1'b0 || (n >= 0 && reset_last_low >= captured_at[n])) begin
      if (code !== 3'd0 || over !== 1'b0 || under !== 1'b0)
        fail($sformatf("in or after reset, got code %0d (%s)", code, flags_text()));
    end else if (n >= 0) begin
      case (kind[n])
        ANALOG: begin
          low = codes_below(sampled[n] - band[n]);
          high = codes_below(sampled[n] + band[n]);
          check_range(low, high, $sformatf("input %+.3f mV", 1e3 * sampled[n]));
        end
        WORD: begin
          low = majority_code(forced[n]);
          check_range(low, low, $sformatf("word %b", forced[n]));
        end
        default: ;
      endcase
    end
  end

  // STIMULUS SEGMENTS
  // Input updates fall 50 ps off the 100 ps grid of the clock edges.
  task automatic align;
    @(negedge clk);
    #(STEP / 2);
  endtask

  task automatic ramp(input real from, input real to, input real duration);
    int steps = int'(duration / STEP);
    real rate = (to - from) / (duration * 1e-12);
    align();
    mode = ANALOG;
    for (int i = 0; i < steps; i++) begin
      apply(from + (to - from) * i / steps, rate);
      #(STEP);
    end
    apply(to, 0.0);
  endtask

  task automatic sine(input real amplitude, input real frequency, input real duration);
    int steps = int'(duration / STEP);
    real omega = 2.0 * 3.14159265358979 * frequency;
    real phase;
    align();
    mode = ANALOG;
    for (int i = 0; i < steps; i++) begin
      phase = omega * i * STEP * 1e-12;
      apply(amplitude * $sin(phase), omega * amplitude * $cos(phase));
      #(STEP);
    end
  endtask

  // Steps land half a period before the sampling edge.
  task automatic hold(input real level, input int periods);
    align();
    mode = ANALOG;
    apply(level, 0.0);
    #(periods * PERIOD);
  endtask

  // Each word replaces the comparator outputs from 1 ns after its sampling edge
  // until 1 ns after the next one, so it meets the falling-edge capture.
  logic [6:0] word_now;

  task automatic force_word(input logic [6:0] word);
    @(posedge clk);
    #1000;
    word_now = word;
    forced[edge_index] = word;
    kind[edge_index] = WORD;
  endtask

  task automatic start_words;
    mode = IGNORED;
    word_now = '0;
    @(posedge clk);
    #1000;
    force dut.therm = word_now;
  endtask

  task automatic end_words;
    @(posedge clk);
    #1000;
    release dut.therm;
    repeat (2) @(posedge clk);
  endtask

  task automatic pulse_reset(input int periods);
    mode = IGNORED;
    @(posedge clk);
    #1300;
    rst_n = 1'b0;
    #200;
    if (^{code, over, under} === 1'bx || code !== 3'd0 || over !== 1'b0 || under !== 1'b0)
      fail($sformatf("reset asserted between edges, got code %0d (%s)", code, flags_text()));
    #(periods * PERIOD - 200);
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
  endtask

  // SEQUENCE
  initial begin
    #1;
    find_thresholds();
    for (int i = 0; i < HAND_WORDS; i++)
      if (majority_code(hand_word[i]) != hand_code[i])
        $fatal(1, "bubble reference gives %0d for %b, worked by hand as %0d",
               majority_code(hand_word[i]), hand_word[i], hand_code[i]);

    // reset held over four sampling points, then released between edges
    rst_n = 1'b0;
    repeat (4) @(posedge clk);
    #1300;
    rst_n = 1'b1;

    ramp(-0.150, 0.150, 3000 * PERIOD);
    hold(0.0125, 4);
    sine(0.110, 1.013e6, 2.2e6);

    hold(0.0125, 4);
    hold(0.300, 20);
    hold(-0.0625, 4);
    hold(-0.300, 20);
    hold(0.300, 20);
    hold(-0.300, 20);
    hold(0.0375, 4);

    start_words();
    for (int i = 0; i < HAND_WORDS; i++) force_word(hand_word[i]);
    for (int i = 0; i < 128; i++) force_word(7'(i));
    end_words();

    hold(0.0625, 4);
    pulse_reset(3);
    ramp(0.150, -0.150, 600 * PERIOD);
    hold(-0.0125, 4);

    mode = IGNORED;
    repeat (2) @(posedge clk);
    @(negedge clk);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("conversions = %0d", conversions);
    $finish;
  end

endmodule
