// Self-test counter: each accepted START edge opens a window of exactly 50 REFCLK
// cycles, which a two-flop synchroniser carries into the CLK/8 domain, where a 9-bit
// saturating counter runs while the synchronised window is high. The synchronised level
// returns to REFCLK as the acknowledge, and once the stop is acknowledged the frozen count
// is read and held against the limits. A start or stop left unacknowledged means a dead
// CLK/8 and ends the measurement with a count of 0 and a fail.
module selftest (
    input  logic       refclk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       clk8,
    input  logic [8:0] limit_min,
    input  logic [8:0] limit_max,
    output logic [8:0] count,
    output logic       done,
    output logic       pass,
    output logic       pass_all
);

  localparam int WINDOW_CYCLES = 50;

  // At 10 MHz, CLK/8 takes the window through its synchroniser in up to three of its
  // periods (15 REFCLK cycles, one period for a first flop that resolves late), and the
  // acknowledge comes back in up to three REFCLK cycles more. We allow 24 REFCLK cycles
  // for each acknowledge, so a CLK/8 down to about 7 MHz is measured and a slower or
  // stopped one reads as dead.
  localparam int ACK_CYCLES = 24;

  typedef enum logic [1:0] {
    IDLE,
    OPEN,
    CLOSE
  } phase_t;

  phase_t phase;
  logic [5:0] cycles;
  logic start_last;
  logic window;
  logic started;
  logic measured;
  logic ack_meta, ack;

  logic window_meta, window_sync;
  logic [8:0] tally;

  // CLK/8 domain
  // These flops reset asynchronously because a dead CLK/8 would never clock a
  // synchronous reset. The release needs no synchroniser, because while the window is
  // low every flop here keeps its reset value.
  always_ff @(posedge clk8 or negedge rst_n) begin
    if (!rst_n) begin
      window_meta <= 1'b0;
      window_sync <= 1'b0;
      tally <= '0;
    end else begin
      window_meta <= window;
      window_sync <= window_meta;
      if (window_meta && !window_sync) tally <= '0;
      else if (window_sync && tally != 9'h1ff) tally <= tally + 9'd1;
    end
  end

  // REFCLK domain
  // The count crosses as a bus. It has stood still for at least one REFCLK period
  // when the acknowledge of the stop arrives, so no bit is caught changing.
  logic start_edge, alive, in_limits, finished;

  assign start_edge = start && !start_last;
  assign alive = started && !ack;
  assign in_limits = tally >= limit_min && tally <= limit_max;
  assign finished = alive || !started || cycles == 6'(ACK_CYCLES - 1);

  always_ff @(posedge refclk) begin
    if (!rst_n) begin
      phase <= IDLE;
      cycles <= '0;
      start_last <= 1'b1;
      window <= 1'b0;
      started <= 1'b0;
      measured <= 1'b0;
      ack_meta <= 1'b0;
      ack <= 1'b0;
      count <= '0;
      done <= 1'b0;
      pass <= 1'b0;
      pass_all <= 1'b0;
    end else begin
      start_last <= start;
      ack_meta <= window_sync;
      ack <= ack_meta;

      case (phase)
        IDLE:
        if (start_edge) begin
          phase <= OPEN;
          cycles <= '0;
          window <= 1'b1;
          started <= 1'b0;
          done <= 1'b0;
        end

        OPEN: begin
          // This is written without an if, so an unknown acknowledge gives an unknown
          // result in simulation rather than a quiet dead clock.
          cycles <= cycles + 6'd1;
          started <= started || (ack && cycles < 6'(ACK_CYCLES));
          if (cycles == 6'(WINDOW_CYCLES - 1)) begin
            phase <= CLOSE;
            cycles <= '0;
            window <= 1'b0;
          end
        end

        CLOSE: begin
          cycles <= cycles + 6'd1;
          if (finished) begin
            phase <= IDLE;
            done <= 1'b1;
            measured <= 1'b1;
            count <= alive ? tally : 9'd0;
            pass <= alive && in_limits;
            pass_all <= alive && in_limits && (pass_all || !measured);
          end
        end

        default: phase <= IDLE;
      endcase
    end
  end

endmodule
