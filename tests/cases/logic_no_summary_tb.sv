module logic_no_summary_tb;
  initial begin
    $display("FAIL 0.9 GHz, COUNT: COUNT 14, expected 18");
    $display("checks = 12");
    $finish;
  end
endmodule
