`timescale 1ns / 1fs

// Reset test of the self-test counter: unknown outputs with CLK/8 running, dead low and dead high
module selftest_reset_tb;

  localparam int OUTPUT_BITS = 12;

  logic refclk = 1'b0;
  logic clk8 = 1'b0;
  logic rst_n;
  logic start = 1'b0;
  logic [8:0] limit_min = 9'd100;
  logic [8:0] limit_max = 9'd140;

  always #10 refclk = ~refclk;
  always #4 clk8 = ~clk8;

  logic [OUTPUT_BITS-1:0] running, dead_low, dead_high;

  selftest with_clock (
      .refclk(refclk),
      .rst_n(rst_n),
      .start(start),
      .clk8(clk8),
      .limit_min(limit_min),
      .limit_max(limit_max),
      .count(running[11:3]),
      .done(running[2]),
      .pass(running[1]),
      .pass_all(running[0])
  );

  selftest with_clock_low (
      .refclk(refclk),
      .rst_n(rst_n),
      .start(start),
      .clk8(1'b0),
      .limit_min(limit_min),
      .limit_max(limit_max),
      .count(dead_low[11:3]),
      .done(dead_low[2]),
      .pass(dead_low[1]),
      .pass_all(dead_low[0])
  );

  selftest with_clock_high (
      .refclk(refclk),
      .rst_n(rst_n),
      .start(start),
      .clk8(1'b1),
      .limit_min(limit_min),
      .limit_max(limit_max),
      .count(dead_high[11:3]),
      .done(dead_high[2]),
      .pass(dead_high[1]),
      .pass_all(dead_high[0])
  );

  int samples = 0;
  int unknown_outputs = 0;

  function automatic int unknown_bits(input logic [OUTPUT_BITS-1:0] outputs);
    int bits = 0;
    for (int index = 0; index < OUTPUT_BITS; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) bits++;
    return bits;
  endfunction

  task automatic sample(input string when);
    int bits;
    bits = unknown_bits(running) + unknown_bits(dead_low) + unknown_bits(dead_high);
    samples++;
    unknown_outputs += bits;
    if (bits != 0)
      $display("UNKNOWN at %0.1f ns, %s: running %b, dead low %b, dead high %b", $realtime, when,
               running, dead_low, dead_high);
  endtask

  task automatic apply_reset(input int cycles);
    @(negedge refclk) rst_n = 1'b0;
    repeat (cycles) @(negedge refclk);
    rst_n = 1'b1;
  endtask

  task automatic pulse_start();
    @(negedge refclk) start = 1'b1;
    repeat (2) @(negedge refclk);
    start = 1'b0;
  endtask

  initial begin
    // power-up reset, every flop unknown before it
    // RST_N falls from unknown, because a level held from time zero gives the
    // asynchronous reset no edge.
    #5 rst_n = 1'b0;
    repeat (2) @(negedge refclk);
    sample("inside the power-up reset");
    apply_reset(1);
    sample("after the power-up reset");

    pulse_start();
    repeat (100) @(negedge refclk);
    sample("after the first measurement");

    // reset inside a window, CLK/8 still running
    pulse_start();
    repeat (20) @(negedge refclk);
    apply_reset(2);
    sample("after a reset inside the window");

    pulse_start();
    repeat (100) @(negedge refclk);
    sample("after the measurement that follows");

    $display("summary: samples = %0d, unknown_outputs = %0d", samples, unknown_outputs);
    $finish;
  end

endmodule
