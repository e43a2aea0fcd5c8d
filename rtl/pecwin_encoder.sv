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
  logic [8:0] topped;      // corrected with the ends tied again
  logic [7:0] transition;  // one-hot position of the 1 to 0 step
  logic [2:0] binary;
  logic       primed;    // a capture has been made since reset

  // CAPTURE
  // The comparator SR latches hold their decision across the falling edge, so the
  // thermometer is sampled there and clear of the next rising edge.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      captured <= '0;
      primed   <= 1'b0;
    end else begin
      captured <= therm;
      primed   <= 1'b1;
    end
  end

  // BUBBLE SUPPRESSION
  assign padded = {1'b0, captured, 1'b1};

  always_comb begin
    for (int k = 0; k < 7; k++)
      corrected[k] = (padded[k] & padded[k + 1]) | (padded[k + 1] & padded[k + 2])
                   | (padded[k] & padded[k + 2]);
  end

  // THERMOMETER TO BINARY
  // Code c is flagged where corrected bit c-1 is set and bit c is clear. The flags are OR-ed into
  // the binary bits, which is two gates deep, where a ones count took six and missed the
  // slow corner. Both agree on every word that the majority leaves as a thermometer.
  assign topped = {1'b0, corrected, 1'b1};

  always_comb begin
    for (int c = 0; c < 8; c++)
      transition[c] = topped[c] & ~topped[c + 1];
  end

  assign binary[0] = transition[1] | transition[3] | transition[5] | transition[7];
  assign binary[1] = transition[2] | transition[3] | transition[6] | transition[7];
  assign binary[2] = transition[4] | transition[5] | transition[6] | transition[7];

  // OUTPUT REGISTERS
  // Registered on the falling edge one period after the capture, so the encoding has a
  // whole period at the slow corner. The outputs keep their reset state until the first
  // capture after reset has been encoded, since the cleared capture is no decision.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code  <= '0;
      over  <= 1'b0;
      under <= 1'b0;
    end else if (primed) begin
      code  <= binary;
      over  <= (binary == 3'd7);
      under <= (binary == 3'd0);
    end
  end

endmodule
