// Behavioural narzoom converter

`timescale 1ns / 1ps

module converter_model (
  input  logic       clk,
  input  logic       sar,
  input  logic       fine,
  input  logic       az,
  input  logic [6:0] lo,
  input  logic [6:0] hi,
  output logic       dec
);

  localparam real FULL_SCALE = 1.2;
  localparam real COARSE_LSB = 0.0375;
  localparam real WINDOW_HALF_WIDTH = 2.0;
  localparam real SECOND_FEEDBACK = 4.0;
  localparam real DECISION_DELAY = 5.0;

  // Input in volts and comparator offsets, set by the testbench
  real vin = 0.0;
  real sar_offset = 0.0;
  real loop_offset = 0.0;

  // Held input in coarse LSB from -1.2 V, and the loop state
  real held = 0.0;
  real x1 = 0.0;
  real x2 = 0.0;
  real previous_x1;
  real level;
  real feedback;

  initial dec = 1'b0;

  function automatic real level_value(input logic [6:0] code);
    level_value = $itor(code[5:0]) + $itor(code[6]);
  endfunction

  // Sample, decide the SAR bit or integrate, on the falling edge
  always @(negedge clk) begin
    #(DECISION_DELAY);
    if (az) begin
      held = (vin + FULL_SCALE) / COARSE_LSB;
      x1 = 0.0;
      x2 = 0.0;
    end else if (sar) begin
      // The extra unit is parked at the common mode, half a level up.
      dec = held - (level_value(lo) + 0.5) + sar_offset > 0.0;
    end else if (fine) begin
      level = dec ? level_value(hi) : level_value(lo);
      feedback = dec ? 1.0 : -1.0;
      previous_x1 = x1;
      x1 = x1 + (held - level) / WINDOW_HALF_WIDTH;
      x2 = x2 + previous_x1 - SECOND_FEEDBACK * feedback;
    end
  end

  // Fire the fine-pass comparator just after the rising edge
  always @(posedge clk) begin
    #(DECISION_DELAY);
    if (fine)
      dec = x2 + loop_offset >= 0.0;
  end

endmodule
