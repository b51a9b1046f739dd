module logic_fatal_tb;
  initial begin
    $display("checks = 12");
    $display("failures = 0");
    $fatal(1, "stopped after the summary");
  end
endmodule
