// Window counter that checks the divide-by-8 output against the reference clock in test mode.

`timescale 1ps / 1ps

// The co-simulation bridges connect by port order, inputs first and vectors MSB first.
module coqdiv8_counter (
    input  logic       test,
    input  logic       ref_clk,
    input  logic       cnt_clk,
    output logic       pass,
    output logic [5:0] count
);

  localparam logic [2:0] WINDOW_STEPS = 3'd4;  // window length in REF_CLK periods
  localparam logic [2:0] SAMPLE_STEP  = 3'd6;  // two periods after the window closes
  localparam logic [2:0] DONE_STEP    = 3'd7;
  localparam logic [5:0] COUNT_LOW    = 6'd17;
  localparam logic [5:0] COUNT_HIGH   = 6'd19;

  // RESET SYNCHRONISERS

  logic [1:0] ref_reset_sync;
  logic [1:0] cnt_reset_sync;
  logic       ref_run;
  logic       cnt_run;

  always_ff @(posedge ref_clk or negedge test)
    if (!test) ref_reset_sync <= 2'b00;
    else       ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  // CNT_CLK is gated by TEST, so its first edge after TEST rises can be a runt.
  // It only clocks this synchroniser while the counter is still held in reset.
  always_ff @(posedge cnt_clk or negedge test)
    if (!test) cnt_reset_sync <= 2'b00;
    else       cnt_reset_sync <= {cnt_reset_sync[0], 1'b1};

  assign ref_run = ref_reset_sync[1];
  assign cnt_run = cnt_reset_sync[1];

  // The flops below are cleared at once by TEST and then held clear until their
  // synchroniser releases them. An unknown synchroniser output takes the clear
  // branch, so a co-simulation that misses the reset edge at time zero still starts clean.

  // REFERENCE SEQUENCE

  logic [2:0] step;
  logic       window;
  logic [5:0] edges;

  always_ff @(posedge ref_clk or negedge test)
    if (!test) begin
      step   <= 3'd0;
      window <= 1'b0;
      count  <= 6'd0;
      pass   <= 1'b0;
    end else if (ref_run) begin
      if (step != DONE_STEP) step <= step + 3'd1;
      window <= (step < WINDOW_STEPS);

      // The window closed two periods ago, so edges is static here.
      if (step == SAMPLE_STEP) begin
        count <= edges;
        pass  <= (edges >= COUNT_LOW) && (edges <= COUNT_HIGH);
      end
    end else begin
      step   <= 3'd0;
      window <= 1'b0;
      count  <= 6'd0;
      pass   <= 1'b0;
    end

  // EDGE COUNTER

  logic [1:0] window_sync;

  always_ff @(posedge cnt_clk or negedge test)
    if (!test) begin
      window_sync <= 2'b00;
      edges       <= 6'd0;
    end else if (cnt_run) begin
      window_sync <= {window_sync[0], window};
      if (window_sync[1] && edges != 6'd63) edges <= edges + 6'd1;
    end else begin
      window_sync <= 2'b00;
      edges       <= 6'd0;
    end

endmodule
