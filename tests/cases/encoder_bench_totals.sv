module encoder_bench_totals;
  initial begin
    $display("FAIL at 10.000 ns: input +12.500 mV, expected 4, got 5 (over 0, under 0)");
    $display("failures = 1");
    $display("unknown_outputs = 2");
    $display("conversions = 30");
  end
endmodule
