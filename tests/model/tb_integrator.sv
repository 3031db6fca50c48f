// First integrator step test

`timescale 1ns / 1ps

module tb_integrator;

  localparam real HALF_PERIOD = 39062.5;
  localparam int  STEPS = 40;

  logic clk = 1'b0;
  logic az = 1'b1;
  logic fine = 1'b0;
  logic dec;
  real  gain;

  // Level 32 (upper elements 0 to 3) is 0 V, so the input is the step's whole drive
  narzoom_model model (.clk, .sar(1'b0), .fine, .az, .lo(7'd32), .hi(7'd32), .up_lo(7'b0001111),
                       .up_hi(7'b0001111), .chop(1'b0), .dec);

  always #(HALF_PERIOD) clk = ~clk;

  initial begin
    if (!$value$plusargs("gain=%f", gain))
      gain = 100.0;
    model.gain1 = gain;
    model.gain2 = 1.0e12;
    model.noise_on = 1'b0;
    model.derive();
    model.vin = 0.01;

    // Reset in one cycle, then integrate
    @(posedge clk);
    @(posedge clk);
    az = 1'b0;
    fine = 1'b1;
    for (int step = 1; step <= STEPS; step++) begin
      @(posedge clk);
      $display("STEP %0d %.12e", step, model.x1);
    end
    $display("LEAK %.12e ERROR %.12e", model.leak1, model.error1);
    $finish;
  end

endmodule
