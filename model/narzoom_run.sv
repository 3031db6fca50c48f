// narzoom model run

`timescale 1ns / 1ps

module narzoom_run;

  localparam real HALF_PERIOD = 39062.5;
  localparam real PI = 3.14159265358979;
  localparam int  CYCLES = 98;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        chop_en = 1'b1;
  logic        dem_en = 1'b1;
  logic        dec, samp, sar, fine, az, valid, test_out, chop;
  logic [6:0]  lo, hi, up_lo, up_hi;
  logic [14:0] dout;

  narzoom_ctrl ctrl (
    .clk, .rst_n, .test_mode(1'b0), .dec, .chop_en, .dem_en, .samp, .sar, .fine, .az,
    .lo, .hi, .dout, .valid, .test_out, .chop, .up_lo, .up_hi
  );

  narzoom_model model (.clk, .sar, .fine, .az, .lo, .hi, .up_lo, .up_hi, .chop, .dec);

  always #(HALF_PERIOD) clk = ~clk;

  // Stimulus
  string mode = "dc";
  string output_path = "codes.txt";
  string inputs_path = "";
  real   amplitude = 0.81;
  real   frequency = 0.49;
  real   phase = 0.0;
  real   ramp_from = -1.2;
  real   ramp_to = 1.2;
  real   level = 0.0;
  real   offset_mv = 0.0;
  int    conversions = 1;
  int    noise = 1;
  int    chop_on = 1;
  int    dem_on = 1;
  int    seed = 0;
  real   dc_inputs [$];

  function automatic real stimulus(input real time_ns, input int conversion);
    real seconds;
    seconds = time_ns * 1.0e-9;
    if (mode == "sine")
      stimulus = amplitude * $sin(2.0 * PI * frequency * seconds + phase);
    else if (mode == "ramp")
      stimulus = ramp_from + (ramp_to - ramp_from) * seconds / (conversions * CYCLES * 2.0 * HALF_PERIOD * 1.0e-9);
    else
      stimulus = dc_inputs[conversion < dc_inputs.size() ? conversion : dc_inputs.size() - 1];
  endfunction

  // Read the run's settings
  initial begin
    int  file;
    real value;
    void'($value$plusargs("mode=%s", mode));
    void'($value$plusargs("out=%s", output_path));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("frequency=%f", frequency));
    void'($value$plusargs("phase=%f", phase));
    void'($value$plusargs("from=%f", ramp_from));
    void'($value$plusargs("to=%f", ramp_to));
    void'($value$plusargs("conversions=%d", conversions));
    void'($value$plusargs("noise=%d", noise));
    model.noise_on = noise != 0;
    void'($value$plusargs("chop_en=%d", chop_on));
    chop_en = chop_on != 0;
    void'($value$plusargs("dem_en=%d", dem_on));
    dem_en = dem_on != 0;
    if ($value$plusargs("seed=%d", seed))
      model.seed = seed;
    if ($value$plusargs("offset_mv=%f", offset_mv)) begin
      model.forced_offset = 1'b1;
      model.forced_offset_value = offset_mv * 1.0e-3;
    end
    if (mode == "dc") begin
      if (!$value$plusargs("inputs=%s", inputs_path)) begin
        $display("RUN ERROR: a dc run needs +inputs=FILE");
        $finish;
      end
      file = $fopen(inputs_path, "r");
      if (file == 0) begin
        $display("RUN ERROR: no input file %s", inputs_path);
        $finish;
      end
      while ($fscanf(file, "%f", value) == 1)
        dc_inputs.push_back(value);
      $fclose(file);
      if (dc_inputs.size() == 0) begin
        $display("RUN ERROR: %s holds no inputs", inputs_path);
        $finish;
      end
      conversions = dc_inputs.size();
    end else if (mode != "sine" && mode != "ramp") begin
      $display("RUN ERROR: unknown mode %s", mode);
      $finish;
    end
  end

  // Release reset after twelve cycles, as the transistor benches do
  initial begin
    repeat (12) @(posedge clk);
    #(0.25 * HALF_PERIOD);
    rst_n = 1'b1;
  end

  // Record each result and drive the input ahead of every sampling edge
  // valid and dout are both high through cycle 0, so the falling edge of that cycle both
  // records the result and moves on to the next input before the DAC samples it.
  int  conversion = 0;
  int  output_file;
  real middle_input = 0.0;
  real held_input = 0.0;
  int  window_low = 0;
  int  cycle_count = 0;

  initial begin
    output_file = $fopen(output_path, "w");
    $fdisplay(output_file, "# input_v code held_v window_low");
  end

  always @(negedge clk) begin
    if (valid) begin
      $fdisplay(output_file, "%.9f %0d %.9f %0d", middle_input, dout, held_input, window_low);
      conversion++;
      if (conversion == conversions) begin
        $fclose(output_file);
        $display("RUN DONE conversions=%0d x1_peak=%.4f x2_peak=%.4f clipped=%0d",
                 conversion, model.x1_peak, model.x2_peak, model.clipped);
        $finish;
      end
    end
    model.vin = stimulus($realtime, conversion);
  end

  // Note the input in the middle of each conversion
  always @(negedge clk) begin
    cycle_count = az ? 0 : cycle_count + 1;
    if (cycle_count == CYCLES / 2) begin
      middle_input = stimulus($realtime, conversion);
      held_input = model.vin_held;
      window_low = lo == 7'h7f ? 64 : int'(lo);
    end
  end

endmodule
