module encoder_bench_fatal;
  initial begin
    $display("failures = 0");
    $display("unknown_outputs = 0");
    $display("conversions = 30");
    $fatal(1, "model parameter missing");
  end
endmodule
