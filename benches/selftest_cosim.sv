`timescale 1ns / 1ps

// self-test counter with its pins in one vector each way, for ngspice's d_cosim
module selftest_cosim #(
    parameter int LIMIT_MIN = 0,
    parameter int LIMIT_MAX = 511
) (
    input logic [3:0] pins_in,
    output logic [11:0] pins_out
);

  logic refclk, rst_n, start, clk8;
  logic [8:0] count;
  logic done, pass, pass_all;

  assign {refclk, rst_n, start, clk8} = pins_in;
  assign pins_out = {count, done, pass, pass_all};

  selftest counter (
      .refclk(refclk),
      .rst_n(rst_n),
      .start(start),
      .clk8(clk8),
      .limit_min(9'(LIMIT_MIN)),
      .limit_max(9'(LIMIT_MAX)),
      .count(count),
      .done(done),
      .pass(pass),
      .pass_all(pass_all)
  );

endmodule
