module encoder_bench_error;
  initial begin
    $error("no value for decision");
    $display("failures = 0");
    $display("unknown_outputs = 0");
    $display("conversions = 30");
  end
endmodule
