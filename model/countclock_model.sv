`timescale 1ns / 1fs

// Real-number model of the counter clock for the sensor's digital simulation.
// The rail drivers turn the control into a rail difference d, and the ring runs
// at f = I(d) / (2 N C d), with I(d) the EKV interpolation of a drain current
// softened by mobility degradation. CLK, CLK/8 and TOUT are events; EN low holds
// CLK low and TEST gates CLK/8 onto TOUT. The defaults are a first fit to the span
// bench's typical-corner readings with the drivers taken as ideal and VMID from a
// stiff source, which the counter's testbench uses; the model bench passes each
// corner's own fit as parameters. Set VMID_SOURCE_RESISTANCE to the resistance of
// the source that drives VMID.
module countclock_model #(
    // rail drivers: d = DRIVER_GAIN * 2 (VCTRL - VMID at the pin) + DRIVER_OFFSET
    parameter real DRIVER_GAIN = 1.0,
    parameter real DRIVER_OFFSET = 0.0,

    // The reference divider loads the VMID pin with VMID_LOAD to VSS, so the pin
    // sits under the source by the share that the source's resistance takes.
    parameter real VMID_LOAD = 67.3e3,
    parameter real VMID_SOURCE_RESISTANCE = 0.0,

    // ring current I(d) = RING_ISPEC x^2 / (1 + RING_THETA x),
    // x = ln(1 + exp((d - RING_VT) / (2 RING_SLOPE UT)))
    parameter real RING_ISPEC = 4.87e-6,
    parameter real RING_VT = 0.4219,
    parameter real RING_SLOPE = 1.362,
    parameter real RING_THETA = 0.0026,
    parameter real TEMP_C = 27.0,

    // lowest rail difference at which the counter clock swings full rail
    parameter real D_STOP = 0.53
) (
    input logic en,
    input logic test,
    input real vmid,
    input real vctrl,
    output logic clk,
    output logic clk8,
    output logic tout
);

  localparam int STAGES = 7;
  localparam real NODE_CAPACITANCE = 5.0e-15;
  localparam real BOLTZMANN_OVER_Q = 8.617333e-5;

  logic [2:0] divider = 3'b000;

  function automatic real rail_difference(input real control, input real mid);
    real pin;
    pin = mid * VMID_LOAD / (VMID_LOAD + VMID_SOURCE_RESISTANCE);
    return DRIVER_GAIN * 2.0 * (control - pin) + DRIVER_OFFSET;
  endfunction

  function automatic real ring_current(input real d);
    real thermal_voltage, x;
    thermal_voltage = BOLTZMANN_OVER_Q * (TEMP_C + 273.15);
    x = $ln(1.0 + $exp((d - RING_VT) / (2.0 * RING_SLOPE * thermal_voltage)));
    return RING_ISPEC * x * x / (1.0 + RING_THETA * x);
  endfunction

  function automatic real frequency(input real d);
    if (d < D_STOP) return 0.0;
    return ring_current(d) / (2.0 * STAGES * NODE_CAPACITANCE * d);
  endfunction

  // ring and restorer
  // The half period is taken from the control at each edge, so the clock
  // follows a moving control one half period late.
  initial clk = 1'b0;

  always begin : oscillate
    real f;
    wait (en);
    f = frequency(rail_difference(vctrl, vmid));
    if (f > 0.0) begin
      #(0.5e9 / f);
      if (en) clk = ~clk;
    end else begin
      @(vctrl, vmid, en);
    end
  end

  always @(negedge en) clk = 1'b0;

  // divide by eight and test gate
  always @(posedge clk) divider <= divider + 3'd1;

  assign clk8 = divider[2];
  assign tout = test & clk8;

endmodule
