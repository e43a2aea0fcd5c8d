// Thermometer-to-binary encoder of the Pecwin comparators, with bubble suppression and range flags.
module pecwin_encoder (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [6:0] therm,
  output logic [2:0] code,
  output logic       over,
  output logic       under
);

  logic [6:0] captured;  // comparator decisions, sampled on the falling edge
  logic [8:0] padded;    // captured with the ends tied, 1 below and 0 above
  logic [6:0] corrected;
  logic [2:0] count;

  // CAPTURE
  // The comparator SR latches hold their decision across the falling edge, so the
  // thermometer is sampled there and clear of the next rising edge.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) captured <= '0;
    else        captured <= therm;
  end

  // BUBBLE SUPPRESSION
  assign padded = {1'b0, captured, 1'b1};

  always_comb begin
    for (int k = 0; k < 7; k++)
      corrected[k] = (padded[k] & padded[k + 1]) | (padded[k + 1] & padded[k + 2])
                   | (padded[k] & padded[k + 2]);
  end

  // ONES COUNT
  always_comb begin
    count = '0;
    for (int k = 0; k < 7; k++)
      count = count + 3'(corrected[k]);
  end

  // OUTPUT REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code  <= '0;
      over  <= 1'b0;
      under <= 1'b0;
    end else begin
      code  <= count;
      over  <= (count == 3'd7);
      under <= (count == 3'd0);
    end
  end

endmodule
