// Self-checking testbench of the window counter around a behavioural divide-by-8.

`timescale 1ps / 1fs

module logic_tb;

  localparam real REF_PERIOD   = 40000.0;            // ps, 25 MHz
  localparam real RESULT_LIMIT = 10.0 * REF_PERIOD;  // TEST rising to PASS
  localparam int  PHASES       = 16;

  // Edge that a TEST change follows
  localparam int AFTER_REF = 0;
  localparam int AFTER_D8  = 1;
  localparam int AT_ONCE   = 2;

  // Counts that fill the window exactly, as tones in units of 50 MHz
  int limit_counts[4]      = '{16, 17, 19, 20};
  int saturating_counts[4] = '{63, 64, 80, 128};

  real abort_times[7] = '{0.25, 1.5, 3.0, 4.5, 6.0, 7.0, 8.2};  // REF_CLK periods after TEST rises

  // COUNTER AND DIVIDER MODEL

  logic       test;
  logic       ref_clk = 1'b0;
  logic       rf_in   = 1'b0;
  logic [2:0] divider = 3'd0;
  logic       d8;
  logic       cnt_clk;
  logic       pass;
  logic [5:0] count;

  always #(REF_PERIOD / 2.0) ref_clk = ~ref_clk;

  always @(posedge rf_in) divider <= divider + 3'd1;

  assign d8      = divider[2];
  assign cnt_clk = d8 & test;

  coqdiv8_counter dut (
      .test   (test),
      .ref_clk(ref_clk),
      .cnt_clk(cnt_clk),
      .pass   (pass),
      .count  (count)
  );

  // INPUT TONE

  real tone_hz         = 0.0;
  int  tone_generation = 0;

  // Edges are placed from the tone's start time, not from the previous edge, so
  // rounding to the time precision does not build up over a window.
  always begin : tone
    int     generation;
    real    start;
    real    half_period;
    longint edge_index;

    wait (tone_hz > 0.0);
    generation  = tone_generation;
    start       = $realtime;
    half_period = 0.5e12 / tone_hz;
    edge_index  = 1;
    while (generation == tone_generation) begin
      #(start + edge_index * half_period - $realtime);
      if (generation == tone_generation) rf_in = ~rf_in;
      edge_index++;
    end
  end

  // A new tone starts at the next edge of the old one, so settle before using it.
  task automatic set_tone(input real hz);
    tone_hz = hz;
    tone_generation++;
    repeat (3) @(posedge ref_clk);
  endtask

  function automatic real d8_period();
    return 8.0e12 / tone_hz;
  endfunction

  // OUTPUT MONITORS

  realtime rise_time      = 0.0;
  realtime pass_time      = 0.0;
  realtime last_change    = -1.0;
  int      output_changes = 0;

  always @(posedge test) rise_time = $realtime;
  always @(posedge pass) pass_time = $realtime;

  // Changes in one time step count once, because PASS and COUNT update together.
  always @(pass or count)
    if ($realtime != last_change) begin
      last_change = $realtime;
      output_changes++;
    end

  // CHECKS

  int      checks       = 0;
  int      failures     = 0;
  int      pulses       = 0;
  realtime slowest_pass = 0.0;

  function automatic string outputs();
    return $sformatf("PASS %b, COUNT %0d", pass, count);
  endfunction

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  task automatic align(input int after, input real delay);
    if (after == AFTER_D8)       @(posedge d8);
    else if (after == AFTER_REF) @(posedge ref_clk);
    #(delay);
  endtask

  // One TEST pulse. The result is read 10 REF_CLK periods after TEST rises, and
  // TEST falls after the hold at a delay after an edge of either clock.
  task automatic pulse(
      input string name,
      input int    expected,
      input int    rise_after,
      input real   rise_delay,
      input int    fall_after,
      input real   fall_delay,
      input int    hold_periods
  );
    bit expect_pass;
    int changes;

    expect_pass = expected >= 17 && expected <= 19;
    pulses++;
    check({name, ", clear before TEST rises"}, pass === 1'b0 && count === 6'd0, outputs());

    // RESULT
    align(rise_after, rise_delay);
    changes = output_changes;
    test    = 1'b1;
    #(RESULT_LIMIT);
    check({name, ", COUNT"}, count === expected,
          $sformatf("COUNT %0d, expected %0d", count, expected));
    check({name, ", PASS"}, pass === expect_pass,
          $sformatf("PASS %b with COUNT %0d, expected %b", pass, count, expect_pass));
    check({name, ", outputs change once"}, output_changes - changes == (expected != 0),
          $sformatf("%0d changes before the result was read", output_changes - changes));
    if (expect_pass) begin
      if (pass_time <= rise_time)
        check({name, ", TEST to PASS"}, 1'b0, "PASS did not rise");
      else begin
        check({name, ", TEST to PASS"}, pass_time - rise_time <= RESULT_LIMIT,
              $sformatf("PASS rose %.3f ns after TEST, limit %.3f ns",
                        (pass_time - rise_time) / 1000.0, RESULT_LIMIT / 1000.0));
        if (pass_time - rise_time > slowest_pass) slowest_pass = pass_time - rise_time;
      end
    end

    // HOLD
    changes = output_changes;
    repeat (hold_periods) @(posedge ref_clk);
    align(fall_after, fall_delay);
    check({name, ", hold until TEST falls"},
          output_changes == changes && count === expected && pass === expect_pass,
          $sformatf("%s after %0d changes", outputs(), output_changes - changes));

    // CLEAR
    test = 1'b0;
    #1;
    check({name, ", clear when TEST falls"}, pass === 1'b0 && count === 6'd0, outputs());
    changes = output_changes;
    repeat (3) @(posedge ref_clk);
    check({name, ", clear while TEST low"},
          output_changes == changes && pass === 1'b0 && count === 6'd0, outputs());
  endtask

  // TEST rises at a delay after a REF_CLK edge and falls again early. The window
  // cannot close within four periods of the rise, so the outputs must stay clear
  // until then, and later they may only show the result.
  task automatic abort(input string name, input real rise_delay, input real high_time,
                       input real low_time, input bit too_early);
    int changes;

    align(AFTER_REF, rise_delay);
    changes = output_changes;
    test    = 1'b1;
    #(high_time);
    if (too_early)
      check({name, ", no result within four periods"},
            output_changes == changes && pass === 1'b0 && count === 6'd0, outputs());
    else
      check({name, ", clear or the result"},
            (pass === 1'b0 && count === 6'd0) || (pass === 1'b1 && count === 6'd18), outputs());
    test = 1'b0;
    #1;
    check({name, ", clear when TEST falls"}, pass === 1'b0 && count === 6'd0, outputs());
    #(low_time - 1.0);
  endtask

  // SEQUENCE

  initial begin
    real period;

    // RESET FROM AN UNKNOWN TEST
    #1000;
    test = 1'b0;

    // NOMINAL TONE
    set_tone(0.9e9);
    period = d8_period();
    pulse("0.9 GHz", 18, AFTER_REF, 0.3 * REF_PERIOD, AFTER_REF, 0.7 * REF_PERIOD, 4);

    // EDGES OF THE PASS RANGE
    // Each tone holds a whole number of D8 periods in the 160 ns window, so the
    // count does not depend on the phase of TEST.
    foreach (limit_counts[i]) begin
      set_tone(limit_counts[i] * 50.0e6);
      period = d8_period();
      for (int k = 0; k < PHASES; k += 5)
        pulse($sformatf("%.2f GHz, TEST %0d/16 after D8", limit_counts[i] * 0.05, k),
              limit_counts[i], AFTER_D8, k * period / PHASES, AFTER_REF, 0.25 * REF_PERIOD, 2);
    end

    // PHASES OF TEST AGAINST REF_CLK
    set_tone(0.9e9);
    period = d8_period();
    for (int k = 0; k < PHASES; k++)
      pulse($sformatf("TEST %0d/16 after REF_CLK", k), 18,
            AFTER_REF, k * REF_PERIOD / PHASES, AFTER_REF, ((5 * k + 3) % PHASES) * REF_PERIOD / PHASES, 2);

    // PHASES OF TEST AGAINST CNT_CLK
    // CNT_CLK is gated off while TEST is low, so the phases are taken from D8.
    for (int k = 0; k < PHASES; k++)
      pulse($sformatf("TEST %0d/16 after D8", k), 18,
            AFTER_D8, k * period / PHASES, AFTER_D8, ((5 * k + 3) % PHASES) * period / PHASES, 2);

    // RUNT PULSES ON CNT_CLK
    // TEST rises 20 ps before D8 falls and falls 20 ps after D8 rises.
    pulse("runts of 20 ps", 18, AFTER_D8, period / 2.0 - 20.0, AFTER_D8, 20.0, 2);
    pulse("runts of 1 ps", 18, AFTER_D8, period / 2.0 - 1.0, AFTER_D8, 1.0, 2);

    // TEST FALLING BEFORE THE RESULT
    // TEST rises 0.6 periods after a REF_CLK edge. The window then spans 2.4 to 6.4
    // periods after the rise and the result comes at 8.4, so TEST falls before,
    // in and after the window.
    foreach (abort_times[i]) begin
      abort($sformatf("TEST falling %.2f periods after rising", abort_times[i]),
            0.6 * REF_PERIOD, abort_times[i] * REF_PERIOD, 2.5 * REF_PERIOD, abort_times[i] < 4.0);
      pulse($sformatf("new result after falling at %.2f periods", abort_times[i]), 18,
            AFTER_REF, 0.45 * REF_PERIOD, AFTER_REF, 0.1 * REF_PERIOD, 2);
    end
    abort("TEST low for 3 ns in the window", 0.6 * REF_PERIOD, 3.5 * REF_PERIOD, 3000.0, 1'b1);
    pulse("new result after 3 ns low", 18, AT_ONCE, 0.0, AFTER_REF, 0.5 * REF_PERIOD, 2);
    abort("TEST low for 100 ps in the window", 0.6 * REF_PERIOD, 3.5 * REF_PERIOD, 100.0, 1'b1);
    pulse("new result after 100 ps low", 18, AT_ONCE, 0.0, AFTER_REF, 0.5 * REF_PERIOD, 2);

    // STOPPED CNT_CLK
    set_tone(0.0);
    divider = 3'd0;
    pulse("stopped tone, D8 low", 0, AFTER_REF, 0.3 * REF_PERIOD, AFTER_REF, 0.6 * REF_PERIOD, 2);
    divider = 3'd4;
    pulse("stopped tone, D8 high", 0, AFTER_REF, 0.7 * REF_PERIOD, AFTER_REF, 0.2 * REF_PERIOD, 2);

    // SATURATION
    // 64 and 128 edges would read 0 and 80 would read 16 in a counter that wraps.
    foreach (saturating_counts[i]) begin
      set_tone(saturating_counts[i] * 50.0e6);
      pulse($sformatf("%.2f GHz, %0d edges", saturating_counts[i] * 0.05, saturating_counts[i]), 63,
            AFTER_REF, 0.4 * REF_PERIOD, AFTER_REF, 0.8 * REF_PERIOD, 2);
    end

    // LONG HOLD
    set_tone(0.9e9);
    pulse("0.9 GHz, 40 periods held", 18, AFTER_REF, 0.55 * REF_PERIOD, AFTER_REF, 0.35 * REF_PERIOD, 40);

    $display("%0d TEST pulses, slowest TEST to PASS %.3f ns against %.3f ns",
             pulses, slowest_pass / 1000.0, RESULT_LIMIT / 1000.0);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #1_000_000_000;
    $fatal(1, "the testbench did not finish within 1 ms of simulated time");
  end

endmodule
