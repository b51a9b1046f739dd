// Reset test of the window counter from unknown and floating inputs.

`timescale 1ps / 1fs

module logic_reset;

  localparam real REF_PERIOD = 40000.0;         // ps, 25 MHz
  localparam real TONE_HALF  = 0.5e12 / 0.9e9;  // ps
  localparam int  COUNTERS   = 4;
  localparam int  BITS       = 7;               // PASS and COUNT[5:0]

  // FREE-RUNNING CLOCKS

  logic       ref_free = 1'b0;
  logic       rf_in    = 1'b0;
  logic [2:0] divider  = 3'd0;

  always #(REF_PERIOD / 2.0) ref_free = ~ref_free;
  always #(TONE_HALF) rf_in = ~rf_in;
  always @(posedge rf_in) divider <= divider + 3'd1;

  // COUNTERS
  // 0: TEST unknown, then low with the clocks stopped and floating
  // 1: TEST unknown, then low with the clocks running
  // 2: TEST floating, then low with the clocks running
  // 3: TEST low from time zero with no edge, clocks running

  logic [COUNTERS-1:0] test      = 4'b0zxx;
  logic [COUNTERS-1:0] clocks_on = 4'b1110;
  wire  [COUNTERS-1:0] ref_clk;
  wire  [COUNTERS-1:0] d8;
  wire  [COUNTERS-1:0] cnt_clk;
  wire  [COUNTERS-1:0] pass;
  wire  [5:0]          count[COUNTERS];

  string names[COUNTERS] = '{
      "TEST unknown, clocks stopped",
      "TEST unknown, clocks running",
      "TEST floating, clocks running",
      "TEST low from time zero"
  };

  for (genvar i = 0; i < COUNTERS; i++) begin : counter
    assign ref_clk[i] = clocks_on[i] ? ref_free : 1'bz;
    assign d8[i]      = clocks_on[i] ? divider[2] : 1'bx;
    assign cnt_clk[i] = d8[i] & test[i];

    coqdiv8_counter dut (
        .test   (test[i]),
        .ref_clk(ref_clk[i]),
        .cnt_clk(cnt_clk[i]),
        .pass   (pass[i]),
        .count  (count[i])
    );
  end

  // SAMPLING

  int samples = 0;
  int unknown = 0;

  task automatic sample();
    logic [BITS-1:0] outputs;
    int              bad;

    for (int i = 0; i < COUNTERS; i++) begin
      outputs = {pass[i], count[i]};
      bad     = 0;
      for (int j = 0; j < BITS; j++)
        if (outputs[j] !== 1'b0 && outputs[j] !== 1'b1) bad++;
      if (bad > 0)
        $display("unknown output: %s at %.3f ns, PASS %b, COUNT %b",
                 names[i], $realtime / 1000.0, pass[i], count[i]);
      unknown += bad;
    end
    samples++;
  endtask

  // SEQUENCE

  initial begin
    // Reset asserted, counter 0 with its clocks stopped
    #100_000;
    test = '0;
    #1_000;
    sample();
    #99_000;
    sample();
    #199_000;
    sample();

    // TEST low, every clock running
    #1_000;
    clocks_on = '1;
    #100_000;
    sample();
    #200_000;
    sample();
    #99_000;
    sample();

    // Counter running, sampled between REF_CLK edges until well after the result
    #11_000;
    test = '1;
    repeat (12) begin
      @(negedge ref_free);
      sample();
    end

    // TEST falling
    #100_000;
    test = '0;
    #1_000;
    sample();
    repeat (3) @(negedge ref_free);
    sample();

    $display("%0d output bits of %0d counters sampled at %0d points",
             BITS, COUNTERS, samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
