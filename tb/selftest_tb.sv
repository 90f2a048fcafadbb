`timescale 1ns / 1fs

// Self-checking bench of the self-test counter on the real-number model
module selftest_tb;

  localparam real VMID = 0.54;
  localparam real WINDOW_NS = 1000.0;
  localparam int WINDOW_CYCLES = 50;
  localparam int ACK_CYCLES = 24;
  localparam int DONE_CYCLES = WINDOW_CYCLES + ACK_CYCLES + 3;

  // sources
  // CLK/8 comes from one of three sources: the model at its typical fit, a second
  // model instance with twice the ring current for the top rate and saturation, and a
  // bench clock for the slowest rate and for rates above the ring's reach.
  typedef enum int {
    TYPICAL,
    FAST,
    BENCH
  } source_t;

  real vmid = VMID;
  real vctrl = VMID;
  real fast_vctrl = VMID;
  logic en = 1'b0;
  logic fast_en = 1'b0;
  logic typical_clk8, fast_clk8;
  logic bench_clk8 = 1'b0;
  int bench_run = 0;
  source_t source = TYPICAL;

  countclock_model typical (
      .en(en),
      .test(1'b0),
      .vmid(vmid),
      .vctrl(vctrl),
      .clk(),
      .clk8(typical_clk8),
      .tout()
  );

  countclock_model #(
      .RING_ISPEC(9.74e-6)
  ) fast (
      .en(fast_en),
      .test(1'b0),
      .vmid(vmid),
      .vctrl(fast_vctrl),
      .clk(),
      .clk8(fast_clk8),
      .tout()
  );

  // A new bench clock run ends the one before it within half a period.
  task automatic run_bench(input int run, input real period);
    while (run == bench_run) begin
      #(period / 2.0);
      if (run == bench_run) bench_clk8 = ~bench_clk8;
    end
  endtask

  logic clk8;
  assign clk8 = source == TYPICAL ? typical_clk8 : source == FAST ? fast_clk8 : bench_clk8;

  // device under test
  logic refclk = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic [8:0] limit_min = '0;
  logic [8:0] limit_max = '1;
  logic [8:0] count;
  logic done, pass, pass_all;

  always #10 refclk = ~refclk;

  selftest dut (.*);

  // checks
  int checks = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // accepted measurements and window length
  int accepted = 0;
  realtime window_rise = 0.0;

  always @(negedge done) if (rst_n === 1'b1) accepted++;

  always @(posedge dut.window) window_rise = $realtime;
  always @(negedge dut.window)
    if (rst_n === 1'b1)
      check($realtime - window_rise == WINDOW_NS,
            $sformatf("window lasted %0.3f ns", $realtime - window_rise));

  // CLK/8 rises while the window is high, which is exactly what COUNT must hold.
  // The window changes on REFCLK through a nonblocking assignment, so a rise at the
  // same instant sees the old level here as it does in the synchroniser.
  int window_edges = 0;

  always @(posedge clk8) if (dut.window === 1'b1) window_edges++;

  // bench steps
  // Inputs change on the falling edge of REFCLK, away from the edges the counter uses.
  task automatic reset_counter();
    @(negedge refclk) rst_n = 1'b0;
    repeat (3) @(negedge refclk);
    rst_n = 1'b1;
    check(count === 9'd0 && done === 1'b0 && pass === 1'b0 && pass_all === 1'b0,
          $sformatf("after reset: count %0d done %b pass %b pass_all %b", count, done, pass,
                    pass_all));
  endtask

  task automatic set_typical(input real d);
    source = TYPICAL;
    en = 1'b1;
    vctrl = VMID + d / 2.0;
    #100;
  endtask

  task automatic set_fast(input real d);
    source = FAST;
    fast_en = 1'b1;
    fast_vctrl = VMID + d / 2.0;
    #100;
  endtask

  // The bench clock starts a set phase after a REFCLK edge, and START follows that edge
  // by a fixed time, so the phase of CLK/8 against the window is exact.
  task automatic set_bench(input real period, input real phase);
    source = BENCH;
    bench_run++;
    bench_clk8 = 1'b0;
    @(posedge refclk);
    fork
      begin
        #(phase);
        run_bench(bench_run, period);
      end
    join_none
    #300;
  endtask

  function automatic real expect_count(input real period);
    return WINDOW_NS / period;
  endfunction

  // clock period over 16 edges
  task automatic measure_period(output real period);
    realtime first;
    @(posedge clk8) first = $realtime;
    repeat (16) @(posedge clk8);
    period = ($realtime - first) / 16.0;
  endtask

  task automatic set_limits(input int low, input int high);
    limit_min = 9'(low < 0 ? 0 : low > 511 ? 511 : low);
    limit_max = 9'(high < 0 ? 0 : high > 511 ? 511 : high);
  endtask

  task automatic limits_around(input real expected);
    set_limits($rtoi(expected) - 2, $rtoi(expected) + 3);
  endtask

  task automatic pulse_start(input int high_cycles);
    @(negedge refclk) start = 1'b1;
    repeat (high_cycles) @(negedge refclk);
    start = 1'b0;
  endtask

  // START for the given cycles, DONE within its bound
  task automatic measure(input int high_cycles, output int cycles);
    @(negedge refclk) start = 1'b1;
    window_edges = 0;
    @(posedge refclk) #1;
    check(done === 1'b0, "done falls on the accepted edge");
    cycles = 0;
    while (done !== 1'b1 && cycles < DONE_CYCLES) begin
      @(negedge refclk);
      if (cycles + 1 >= high_cycles) start = 1'b0;
      cycles++;
    end
    check(done === 1'b1, $sformatf("done high within %0d cycles", DONE_CYCLES));
    check(cycles >= WINDOW_CYCLES, $sformatf("done after %0d cycles, not before the window closed", cycles));
    while (cycles < high_cycles) begin
      @(negedge refclk);
      cycles++;
    end
    start = 1'b0;
  endtask

  task automatic expect_result(input real expected, input bit verdict, input bit verdict_all,
                               input string what);
    int exact;
    real error;
    exact = window_edges > 511 ? 511 : window_edges;
    check(count === 9'(exact),
          $sformatf("%s: count %0d, %0d CLK/8 rises in the window", what, count, window_edges));
    // the rises themselves against the clock period, which checks the bench
    error = $itor(window_edges) - expected;
    check(error <= 1.0 && error >= -1.0,
          $sformatf("%s: %0d CLK/8 rises in the window, %0.2f expected", what, window_edges, expected));
    check(pass === verdict, $sformatf("%s: pass %b, expected %b", what, pass, verdict));
    check(pass_all === verdict_all,
          $sformatf("%s: pass_all %b, expected %b", what, pass_all, verdict_all));
    check(done === 1'b1, $sformatf("%s: done %b", what, done));
  endtask

  task automatic expect_dead(input string what);
    check(count === 9'd0, $sformatf("%s: count %0d with a dead clock", what, count));
    check(pass === 1'b0, $sformatf("%s: pass %b with a dead clock", what, pass));
    check(pass_all === 1'b0, $sformatf("%s: pass_all %b with a dead clock", what, pass_all));
    check(done === 1'b1, $sformatf("%s: done %b with a dead clock", what, done));
  endtask

  // sequences
  real period, expected, low_expected;
  int cycles, accepted_before;

  initial begin
    // both test settings, passing and failing limits
    set_typical(0.62);
    reset_counter();
    check(pass_all === 1'b0, "pass_all low before the first measurement");
    measure_period(period);
    low_expected = expect_count(period);
    limits_around(low_expected);
    measure(2, cycles);
    expect_result(low_expected, 1'b1, 1'b1, "d = 0.62 V, limits met");

    set_typical(0.73);
    measure_period(period);
    expected = expect_count(period);
    limits_around(expected);
    measure(2, cycles);
    expect_result(expected, 1'b1, 1'b1, "d = 0.73 V, limits met");

    // START held past DONE
    accepted_before = accepted;
    measure(DONE_CYCLES + 100, cycles);
    check(accepted == accepted_before + 1, $sformatf("held START gave %0d measurements", accepted - accepted_before));
    check(done === 1'b1, "done stays high while START is held");
    expect_result(expected, 1'b1, 1'b1, "START held");

    // second START pulse while busy
    accepted_before = accepted;
    fork
      measure(2, cycles);
      begin
        repeat (20) @(negedge refclk);
        pulse_start(2);
      end
    join
    repeat (DONE_CYCLES) @(negedge refclk);
    check(accepted == accepted_before + 1, $sformatf("START while busy gave %0d measurements", accepted - accepted_before));
    check(done === 1'b1, "done stays high after START while busy");
    expect_result(expected, 1'b1, 1'b1, "START while busy");

    set_limits($rtoi(expected) - 20, $rtoi(expected) - 3);
    measure(2, cycles);
    expect_result(expected, 1'b0, 1'b0, "d = 0.73 V, count above limit_max");

    set_typical(0.62);
    limits_around(low_expected);
    measure(2, cycles);
    expect_result(low_expected, 1'b1, 1'b0, "d = 0.62 V after a fail");

    // reset while busy, then a first measurement that fails
    fork
      measure(2, cycles);
      begin
        repeat (20) @(negedge refclk);
        reset_counter();
      end
    join_any
    disable fork;
    start = 1'b0;
    set_typical(0.73);
    set_limits($rtoi(expected) + 3, 511);
    measure(2, cycles);
    expect_result(expected, 1'b0, 1'b0, "first measurement after reset, count below limit_min");
    limits_around(expected);
    measure(2, cycles);
    expect_result(expected, 1'b1, 1'b0, "d = 0.73 V after a first fail");

    // clock dies at the second setting
    // The limits take in a count of 0, so only the dead-clock rule can fail them.
    set_typical(0.62);
    reset_counter();
    limits_around(low_expected);
    measure(2, cycles);
    expect_result(low_expected, 1'b1, 1'b1, "d = 0.62 V before the clock dies");
    set_typical(0.73);
    set_limits(0, 511);
    fork
      measure(2, cycles);
      begin
        repeat (25) @(negedge refclk);
        en = 1'b0;
      end
    join
    expect_dead("clock dies inside the window");

    set_typical(0.73);
    measure(2, cycles);
    expect_result(expected, 1'b1, 1'b0, "clock back at d = 0.73 V");
    en = 1'b0;
    #100;
    measure(2, cycles);
    expect_dead("clock dead before START");

    // clock dead from reset
    reset_counter();
    measure(2, cycles);
    expect_dead("clock dead from reset");
    measure(2, cycles);
    expect_dead("clock dead from reset, second measurement");

    // top rate and saturation on the fast instance
    set_fast(0.75);
    reset_counter();
    measure_period(period);
    expected = expect_count(period);
    check(expected > 480.0 && expected < 511.0, $sformatf("top rate gives %0.1f counts", expected));
    limits_around(expected);
    measure(2, cycles);
    expect_result(expected, 1'b1, 1'b1, "top rate");

    set_fast(0.80);
    measure_period(period);
    expected = expect_count(period);
    check(expected > 600.0, $sformatf("saturation rate gives %0.1f counts", expected));
    set_limits(505, 511);
    measure(2, cycles);
    check(count === 9'd511, $sformatf("count %0d at %0.1f counts, expected 511", count, expected));
    expect_result(expected, 1'b1, 1'b1, "saturation on the model");
    fast_en = 1'b0;

    set_bench(0.8, 0.0);
    measure(2, cycles);
    check(count === 9'd511, $sformatf("count %0d at 1250 counts, expected 511", count));
    expect_result(1250.0, 1'b1, 1'b1, "saturation on the bench clock");

    // slowest rate
    // Twenty phases of a 10 MHz CLK/8, 5 ns apart, put each acknowledge at its latest
    // against REFCLK in one of them.
    for (int phase = 0; phase < 20; phase++) begin
      set_bench(100.0, 5.0 * phase);
      limits_around(10.0);
      measure(2, cycles);
      expect_result(10.0, 1'b1, 1'b1, $sformatf("10 MHz, phase %0d ns", 5 * phase));
    end
    bench_run++;

    $display("summary: checks = %0d, failures = %0d", checks, failures);
    $finish;
  end

  // The bench itself must not hang: a stalled run ends without its summary line.
  initial begin
    #200us;
    $display("bench stalled at %0.1f ns", $realtime);
    $finish;
  end

endmodule
