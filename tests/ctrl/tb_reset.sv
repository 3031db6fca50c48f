// narzoom controller reset test

`timescale 1ns / 1ps

module tb_reset;

  localparam real HALF_PERIOD = 39062.5;
  localparam real PERIOD = 2.0 * HALF_PERIOD;
  localparam real SETTLE = 1.0;
  localparam real STEP = 0.001;
  localparam int  POWER_UP_EDGES = 12;
  localparam int  ROUNDS = 10;
  localparam int  MAX_EDGES = 6000;
  localparam int  REPORTS = 20;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        test_mode = 1'b0;
  logic        chop_en = 1'b1;
  logic        dem_en = 1'b1;
  logic        dec;
  logic        samp, sar, fine, az, valid, test_out, chop;
  logic [6:0]  lo, hi, up_lo, up_hi;
  logic [14:0] dout;

  narzoom_ctrl dut (
    .clk, .rst_n, .test_mode, .dec, .chop_en, .dem_en, .samp, .sar, .fine, .az,
    .lo, .hi, .dout, .valid, .test_out, .chop, .up_lo, .up_hi
  );

  narzoom_model model (.clk, .sar, .fine, .az, .lo, .hi, .up_lo, .up_hi, .chop, .dec);

  always #(HALF_PERIOD) clk = ~clk;

  // Count unknown outputs once watching starts
  bit watching = 1'b0;
  int unknown_outputs = 0;
  int edges_checked = 0;
  int total_edges = 0;
  int valid_pulses = 0;

  // Icarus 13 takes a bare $isunknown() in an if as true, so test the reduction instead.
  function automatic bit unknown();
    unknown = (^{samp, sar, fine, az, lo, hi, dout, valid, test_out, chop, up_lo, up_hi}) === 1'bx;
  endfunction

  task automatic report(input string where);
    unknown_outputs++;
    if (unknown_outputs <= REPORTS)
      $display("  UNKNOWN at %s, %.3f us: rst_n %b test_mode %b chop_en %b dem_en %b samp %b sar %b fine %b az %b lo %b hi %b dout %b valid %b test_out %b chop %b up_lo %b up_hi %b",
               where, $realtime / 1000.0, rst_n, test_mode, chop_en, dem_en, samp, sar, fine, az, lo, hi, dout,
               valid, test_out, chop, up_lo, up_hi);
  endtask

  // Check after every clock edge
  always @(clk) begin
    #(SETTLE);
    if (watching) begin
      edges_checked++;
      if (unknown())
        report(clk ? "rising edge" : "falling edge");
    end
  end

  // Check after every output change, between edges as well
  always @(samp, sar, fine, az, lo, hi, dout, valid, test_out, chop, up_lo, up_hi) begin
    #(STEP);
    if (watching && unknown())
      report("output change");
  end

  // Count valid pulses in mid-cycle
  always @(negedge clk)
    if (valid === 1'b1)
      valid_pulses++;

  // Stop a hung run
  always @(posedge clk) begin
    total_edges++;
    if (total_edges > MAX_EDGES) begin
      $display("TIMEOUT after %0d clock edges", MAX_EDGES);
      $finish;
    end
  end

  // Wait rising edges, flipping test_mode, chop_en and dem_en in mid-cycle and on the edge now and then
  task automatic run_edges(input int count);
    for (int n = 1; n <= count; n++) begin
      @(posedge clk);
      if (n % 11 == 0)
        test_mode = ~test_mode;
      if (n % 13 == 0)
        chop_en = ~chop_en;
      if (n % 7 == 0) begin
        #(0.6 * PERIOD);
        test_mode = ~test_mode;
      end
      if (n % 17 == 0) begin
        #(0.3 * PERIOD);
        chop_en = ~chop_en;
      end
      if (n % 19 == 0)
        dem_en = ~dem_en;
      if (n % 23 == 0) begin
        #(0.05 * PERIOD);
        dem_en = ~dem_en;
      end
    end
  endtask

  // Wait for a point in the cycle, given as a fraction after a rising edge
  task automatic at_phase(input real phase);
    @(posedge clk);
    if (phase > 0.0)
      #(phase * PERIOD);
  endtask

  // Rounds: release phase, edges to the cut, cut phase, edges held, short pulse first, input
  real release_phase [ROUNDS] = '{0.0, STEP / PERIOD, 0.25, 0.5, 0.5 + STEP / PERIOD,
                                  0.75, 1.0 - STEP / PERIOD, 0.37, 0.0, 0.91};
  int  cut_edges [ROUNDS] = '{1, 2, 3, 5, 10, 60, 100, 101, 250, 40};
  real cut_phase [ROUNDS] = '{0.5, 0.0, 0.13, 0.77, 0.5, 0.42, 0.0, 0.05, 0.66, 0.99};
  int  hold_edges [ROUNDS] = '{2, 1, 3, 1, 4, 1, 2, 1, 3, 1};
  bit  short_pulse [ROUNDS] = '{0, 0, 0, 1, 0, 0, 0, 1, 0, 0};
  real inputs [ROUNDS] = '{0.0, -1.3, 1.3, -0.61, 0.77, -1.19, 1.19, 0.25, -0.9, 1.2};

  initial begin
    // Power up with rst_n unknown, then low
    $display("RESET power-up with rst_n low for %0d edges", POWER_UP_EDGES);
    #(1.0);
    rst_n = 1'b0;
    @(posedge clk);
    watching = 1'b1;
    repeat (POWER_UP_EDGES / 2 - 1) @(posedge clk);
    #(0.3 * PERIOD);
    test_mode = 1'b1;
    repeat (POWER_UP_EDGES / 2 - 1) @(posedge clk);

    // Release at several phases, run, then cut the conversion
    for (int round = 0; round < ROUNDS; round++) begin
      model.vin = inputs[round];
      at_phase(release_phase[round]);
      rst_n = 1'b1;
      $display("RESET round %0d: released %.3f ns after an edge, cut after %0d edges", round,
               release_phase[round] * PERIOD, cut_edges[round]);
      run_edges(cut_edges[round] - 1);
      at_phase(cut_phase[round]);
      rst_n = 1'b0;

      // Pulse rst_n low between two edges, run on, then cut again
      if (short_pulse[round]) begin
        #(0.1 * PERIOD);
        rst_n = 1'b1;
        run_edges(20);
        at_phase(cut_phase[round]);
        rst_n = 1'b0;
      end

      repeat (hold_edges[round] - 1) @(posedge clk);
    end

    // Release once more and run two whole conversions past their valid
    model.vin = 0.5;
    at_phase(0.2);
    rst_n = 1'b1;
    run_edges(2 * 98 + 4);
    $display("RESET DONE unknown_outputs=%0d edges_checked=%0d valid_pulses=%0d",
             unknown_outputs, edges_checked, valid_pulses);
    $finish;
  end

endmodule
