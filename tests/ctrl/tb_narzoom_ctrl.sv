// narzoom controller testbench

`timescale 1ns / 1ps

module tb_narzoom_ctrl;

  `include "narzoom_loop.svh"

  localparam real HALF_PERIOD = 39062.5;
  localparam real MONITOR_DELAY = 0.5;
  localparam real SETTLE = 1.0;
  localparam real DECISION_READ = 10.0;
  localparam int  CYCLES = 98;
  localparam int  RELEASE_EDGES = 3;
  localparam int  MAX_EDGES = 40000;
  localparam int  TOP_CODE = 32767;
  localparam real COARSE_LSB = 0.0375;
  localparam int  ELEMENTS = 7;

  // Only Icarus can see unknown outputs, because Verilator is two-state.
`ifdef VERILATOR
  localparam bit FOUR_STATE = 1'b0;
`else
  localparam bit FOUR_STATE = 1'b1;
`endif

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        test_mode = 1'b1;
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

  // Keep the model's noise off, even under a parameter file that sets noise. The checks expect
  // codes within a few LSB of the ideal and SAR codes of exactly floor(x - 1/2), and a noisy
  // decision beside a transition would fail them at random.
  initial model.noise_on = 1'b0;

  always #(HALF_PERIOD) clk = ~clk;

  // Count checks and failures by case
  string case_name = "none";
  int    case_checks = 0;
  int    case_failures = 0;
  int    total_cases = 0;
  int    failed_cases = 0;
  int    total_checks = 0;
  int    unknown_outputs = 0;
  int    element_checks = 0;
  int    element_failures = 0;

  task automatic check(input bit ok, input string what);
    case_checks++;
    total_checks++;
    if (!ok) begin
      case_failures++;
      $display("  FAIL %s: %s", case_name, what);
    end
  endtask

  // Count the checks of the upper element vectors apart as well
  task automatic check_elements(input bit ok, input string what);
    element_checks++;
    if (!ok)
      element_failures++;
    check(ok, what);
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    case_checks = 0;
    case_failures = 0;
    $display("CASE %s START", name);
  endtask

  task automatic end_case();
    total_cases++;
    if (case_failures != 0)
      failed_cases++;
    $display("CASE %s %s (%0d checks, %0d failed)", case_name,
             case_failures == 0 ? "PASS" : "FAIL", case_checks, case_failures);
  endtask

  // Compute reference figures
  function automatic int ideal_code(input real volts);
    real scaled;
    scaled = $floor((volts + 1.2) / 2.4 * 32768.0 + 0.5);
    if (scaled < 0.0)
      ideal_code = 0;
    else if (scaled > TOP_CODE)
      ideal_code = TOP_CODE;
    else
      ideal_code = $rtoi(scaled);
  endfunction

  function automatic real coarse_position(input real volts);
    coarse_position = (volts + 1.2) / COARSE_LSB;
  endfunction

  function automatic int ideal_sar(input real position);
    real code;
    code = $floor(position - 0.5);
    if (code < 0.0)
      ideal_sar = 0;
    else if (code > 63.0)
      ideal_sar = 63;
    else
      ideal_sar = $rtoi(code);
  endfunction

  function automatic int window_centre(input int sar_code);
    window_centre = sar_code + 1;
    if (window_centre < 2)
      window_centre = 2;
    if (window_centre > 62)
      window_centre = 62;
  endfunction

  function automatic logic [6:0] level_code(input int index);
    level_code = (index == 64) ? 7'h7f : 7'(index);
  endfunction

  // Return the elements that a level takes from a pointer, element i when (i - pointer) mod 7 < m
  function automatic logic [6:0] expected_elements(input logic [6:0] code, input int pointer);
    expected_elements = '0;
    for (int i = 0; i < ELEMENTS; i++)
      expected_elements[i] = (i - pointer + ELEMENTS) % ELEMENTS < int'(code[5:3]);
  endfunction

  // Read a level's value in units from the charge that the model's DAC draws at 0 V
  function automatic real model_level(input logic [6:0] code);
    model_level = 32.0 * (1.0 - model.level_charge(code, expected_elements(code, 0), 0.0, 1'b0)
                                / ((model.vrefp - model.vrefn) * model.dac_total_p));
  endfunction

  // Return the chop state of a cycle, + - - + from the first fine cycle
  function automatic bit crossed(input int cycle, input bit enabled);
    crossed = enabled && cycle >= 8 && ((cycle - 8) % 4 == 1 || (cycle - 8) % 4 == 2);
  endfunction

  function automatic int expected_code(input int count, input logic [6:0] low_level);
    real fine_real;
    int  fine_code;
    fine_real = $floor((count - LOOP_D0) * 2048.0 / LOOP_DSPAN + 0.5);
    fine_code = fine_real < 0.0 ? 0 : fine_real > 2047.0 ? 2047 : $rtoi(fine_real);
    expected_code = low_level * 512 + fine_code;
    if (expected_code > TOP_CODE)
      expected_code = TOP_CODE;
  endfunction

  // Count edges since rst_n rose
  int edges = 0;
  int total_edges = 0;

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      edges <= 0;
    else
      edges <= edges + 1;

  // Stop a hung run
  always @(posedge clk) begin
    total_edges++;
    if (total_edges > MAX_EDGES) begin
      $display("TIMEOUT after %0d clock edges in case %s", MAX_EDGES, case_name);
      $finish;
    end
  end

  // Check every output against the cycle just after each edge. The check runs
  // ahead of the cases' own reads, so its result counts in the case that ran the edge.
  // chop_en is read at the edge itself, because the cases change it between edges.
  logic [14:0] held_dout = 15'd0;

  always @(posedge clk) begin
    int cycle;
    int conversion;
    bit enabled;
    enabled = chop_en;
    #(MONITOR_DELAY);
    if (!rst_n || edges < RELEASE_EDGES) begin
      check({samp, sar, fine, az, valid} === 5'b00010 && lo === 7'd0 && hi === 7'd0
            && dout === 15'd0 && test_out === 1'b0 && chop === 1'b0 && up_lo === 7'd0 && up_hi === 7'd0,
            $sformatf("outputs not at reset values %0d edges after release", edges));
      held_dout = 15'd0;
    end else begin
      cycle = (edges - RELEASE_EDGES) % CYCLES;
      conversion = (edges - RELEASE_EDGES) / CYCLES;
      check(samp === (cycle == 0 || cycle >= 8), $sformatf("samp in cycle %0d", cycle));
      check(sar === (cycle <= 6), $sformatf("sar in cycle %0d", cycle));
      check(fine === (cycle >= 8), $sformatf("fine in cycle %0d", cycle));
      check(az === (cycle == 0), $sformatf("az in cycle %0d", cycle));
      check(valid === (cycle == 0 && conversion > 0), $sformatf("valid in cycle %0d", cycle));
      if (cycle != 0)
        check(dout === held_dout, $sformatf("dout moved in cycle %0d", cycle));
      if (cycle < 7)
        check(lo === hi, $sformatf("lo and hi differ in SAR cycle %0d", cycle));
      check(test_out === (test_mode && dec && cycle != 0 && cycle != 7),
            $sformatf("test_out %b with dec %b in cycle %0d", test_out, dec, cycle));
      check(chop === crossed(cycle, enabled),
            $sformatf("chop %b in cycle %0d with chop_en %b", chop, cycle, enabled));
      if (cycle <= 7)
        check_elements(up_lo === expected_elements(lo, 0) && up_hi === expected_elements(hi, 0),
                       $sformatf("elements %b and %b for levels %0d and %0d in cycle %0d, expected pointer 0",
                                 up_lo, up_hi, lo, hi, cycle));
      held_dout = dout;
    end
  end

  // Follow the pointer on every falling edge and check both element vectors of the fine pass
  // The pointer restarts at 0 before each fine pass and stays there while dem_en is low, and
  // each decision moves it on by the m of the level that it selects.
  int pointer = 0;

  always @(negedge clk) begin
    int  cycle;
    int  first;
    bit  decision;
    bit  shuffling;
    logic [6:0] chosen;
    decision = dec;
    shuffling = dem_en;
    #(MONITOR_DELAY);
    cycle = (edges - RELEASE_EDGES) % CYCLES;
    if (!rst_n || edges < RELEASE_EDGES || cycle < 8) begin
      pointer = 0;
    end else begin
      first = shuffling ? pointer : 0;
      check_elements(up_lo === expected_elements(lo, first),
                     $sformatf("up_lo %b for level %0d from pointer %0d in cycle %0d, expected %b",
                               up_lo, lo, first, cycle, expected_elements(lo, first)));
      check_elements(up_hi === expected_elements(hi, first),
                     $sformatf("up_hi %b for level %0d from pointer %0d in cycle %0d, expected %b",
                               up_hi, hi, first, cycle, expected_elements(hi, first)));
      chosen = decision ? hi : lo;
      pointer = shuffling ? (first + int'(chosen[5:3])) % ELEMENTS : 0;
    end
  end

  // Check that the element vectors move only on the rising edges of the SAR pass and set-up
  // and on the falling edges of the fine pass
  realtime rise_time = -1.0;
  realtime fall_time = -1.0;

  always @(posedge clk) rise_time = $realtime;
  always @(negedge clk) fall_time = $realtime;

  always @(up_lo, up_hi) begin
    realtime changed_at;
    int      cycle;
    changed_at = $realtime;
    #(MONITOR_DELAY);
    if (rst_n === 1'b1 && edges >= RELEASE_EDGES) begin
      cycle = (edges - RELEASE_EDGES) % CYCLES;
      if (changed_at == fall_time)
        check_elements(cycle >= 8, $sformatf("element vectors moved on the falling edge of cycle %0d", cycle));
      else if (changed_at == rise_time)
        check_elements(cycle <= 7, $sformatf("element vectors moved on the rising edge of cycle %0d", cycle));
      else
        check_elements(1'b0, $sformatf("element vectors moved off the clock edges at %.3f us in cycle %0d",
                                       changed_at / 1000.0, cycle));
    end
  end

  // Count unknown outputs from the first edge after rst_n falls
  logic watch_unknown = 1'b0;

  always @(negedge rst_n) begin
    @(posedge clk);
    watch_unknown = 1'b1;
  end

  always @(samp, sar, fine, az, lo, hi, dout, valid, test_out, chop, up_lo, up_hi, clk)
    // Icarus 13 takes a bare $isunknown() in an if as true, so test the reduction instead.
    if (watch_unknown && (^{samp, sar, fine, az, lo, hi, dout, valid, test_out, chop, up_lo, up_hi}) === 1'bx) begin
      unknown_outputs++;
      check(1'b0, $sformatf("unknown output at %.1f us: samp %b sar %b fine %b az %b lo %b hi %b dout %b valid %b test_out %b chop %b up_lo %b up_hi %b",
                            $realtime / 1000.0, samp, sar, fine, az, lo, hi, dout, valid, test_out, chop,
                            up_lo, up_hi));
    end

  // Check the outputs against their reset values
  task automatic check_reset_outputs(input string when);
    check({samp, sar, fine, az, valid, test_out, chop} === 7'b0001000 && lo === 7'd0 && hi === 7'd0
          && dout === 15'd0 && up_lo === 7'd0 && up_hi === 7'd0, $sformatf("outputs not at reset values %s", when));
  endtask

  // Check a code within 3 LSB of ideal, and a SAR code against its ideal
  task automatic check_code(input int code, input real volts, input string when);
    string where;
    where = "";
    if (when != "")
      where = {" ", when};
    check(code - ideal_code(volts) <= 3 && ideal_code(volts) - code <= 3,
          $sformatf("code %0d at %.4f V%s, ideal %0d", code, volts, where, ideal_code(volts)));
  endtask

  task automatic check_sar(input int sar_code, input real volts, input string when);
    check(sar_code == ideal_sar(coarse_position(volts)),
          $sformatf("SAR code %0d at %.4f V %s, expected %0d",
                    sar_code, volts, when, ideal_sar(coarse_position(volts))));
  endtask

  // Step to just after the next rising edge
  task automatic next_edge();
    @(posedge clk);
    #(SETTLE);
  endtask

  // Run one conversion from its cycle 0 and read the code, the SAR code and the window
  task automatic convert(input real volts, output int code, output int sar_code,
                         output logic [6:0] low_level, output logic [6:0] high_level);
    int count;
    int partial;
    while (!(az && samp && clk))
      next_edge();
    model.vin = volts;

    sar_code = 0;
    for (int c = 1; c <= 6; c++) begin
      next_edge();
      @(negedge clk);
      #(DECISION_READ);
      sar_code = sar_code * 2 + (test_out === 1'b1);
      if (!test_mode)
        check(test_out === 1'b0, $sformatf("test_out high in cycle %0d without test mode", c));
    end

    next_edge();
    low_level = lo;
    high_level = hi;
    if (!test_mode)
      check(test_out === 1'b0, "test_out high in cycle 7 without test mode");

    count = 0;
    partial = 0;
    for (int c = 8; c < CYCLES; c++) begin
      next_edge();
      #(DECISION_READ);
      partial += (test_out === 1'b1);
      count += partial;
      if (!test_mode)
        check(test_out === 1'b0, $sformatf("test_out high in cycle %0d without test mode", c));
    end

    next_edge();
    code = int'(dout);
    check(valid === 1'b1, $sformatf("no valid at the end of the conversion of %.4f V", volts));
    if (test_mode) begin
      check(low_level === level_code(window_centre(sar_code) - 2)
            && high_level === level_code(window_centre(sar_code) + 2),
            $sformatf("window %0d..%0d for SAR code %0d", low_level, high_level, sar_code));
      check(code - expected_code(count, low_level) <= 1 && expected_code(count, low_level) - code <= 1,
            $sformatf("code %0d from D = %0d, expected %0d", code, count, expected_code(count, low_level)));
    end
  endtask

  // Check the reference figures
  task automatic case_helpers();
    begin_case("helpers");
    check(ideal_code(0.0) == 16384, "ideal code at 0 V");
    check(ideal_code(0.6) == 24576, "ideal code at +0.6 V");
    check(ideal_code(-0.6) == 8192, "ideal code at -0.6 V");
    check(ideal_code(1.1) == 31403, "ideal code at +1.1 V");
    check(ideal_code(-1.2) == 0 && ideal_code(-1.3) == 0, "ideal code at and below -1.2 V");
    check(ideal_code(1.2) == TOP_CODE && ideal_code(1.3) == TOP_CODE, "ideal code at and above +1.2 V");
    check(coarse_position(0.0) == 32.0, "coarse position of 0 V");
    check(ideal_sar(32.3) == 31 && ideal_sar(32.7) == 32, "SAR code beside 32.5");
    check(ideal_sar(0.3) == 0 && ideal_sar(63.7) == 63, "SAR code at the ends");
    check(window_centre(31) == 32 && window_centre(0) == 2 && window_centre(63) == 62, "window centre");
    check(level_code(64) == 7'h7f && level_code(30) == 7'h1e, "level codes");
    check(expected_elements(7'd30, 0) == 7'b0000111 && expected_elements(7'd30, 5) == 7'b1100001
          && expected_elements(7'h7f, 4) == 7'b1111111 && expected_elements(7'd7, 3) == 7'b0000000
          && expected_elements(7'd34, 6) == 7'b1000111, "element vectors");
    check(model_level(7'h7f) > 63.999 && model_level(7'h7f) < 64.001
          && model_level(7'h1e) > 29.999 && model_level(7'h1e) < 30.001, "level values");
    if (FOUR_STATE)
      check((^4'b10x1) === 1'bx && (^4'b1z01) === 1'bx && (^4'b1001) !== 1'bx, "unknown detection");
    check(expected_code(4095, 7'd60) == TOP_CODE && expected_code(0, 7'd0) == 0, "code saturation");
    end_case();
  endtask

  // Release rst_n mid-cycle, at power-up and mid-conversion
  task automatic case_reset_release();
    int first_valid;
    begin_case("reset_release");

    // Power up with rst_n asserted before the first edge
    #(100.0);
    rst_n = 1'b0;
    repeat (3) @(posedge clk);

    // Release in the middle of a cycle
    #(0.37 * 2.0 * HALF_PERIOD);
    rst_n = 1'b1;
    first_valid = 0;
    for (int edge_number = 1; edge_number <= RELEASE_EDGES + CYCLES + 2 && first_valid == 0; edge_number++) begin
      next_edge();
      if (valid === 1'b1)
        first_valid = edge_number;
    end
    check(first_valid == RELEASE_EDGES + CYCLES,
          $sformatf("first valid at edge %0d after release, expected %0d", first_valid, RELEASE_EDGES + CYCLES));

    // Assert rst_n in the middle of a conversion and check the outputs at once
    repeat (40) @(posedge clk);
    #(0.6 * 2.0 * HALF_PERIOD);
    rst_n = 1'b0;
    #(SETTLE);
    check_reset_outputs("just after rst_n fell");
    repeat (2) @(posedge clk);

    #(0.81 * 2.0 * HALF_PERIOD);
    rst_n = 1'b1;
    first_valid = 0;
    for (int edge_number = 1; edge_number <= RELEASE_EDGES + CYCLES + 2 && first_valid == 0; edge_number++) begin
      next_edge();
      if (valid === 1'b1)
        first_valid = edge_number;
    end
    check(first_valid == RELEASE_EDGES + CYCLES,
          $sformatf("first valid at edge %0d after the second release, expected %0d",
                    first_valid, RELEASE_EDGES + CYCLES));
    if (FOUR_STATE)
      check(unknown_outputs == 0, $sformatf("%0d unknown outputs", unknown_outputs));
    else
      $display("  unknown outputs are not visible in a two-state simulator, Icarus checks them");
    end_case();
  endtask

  // Convert 0 V
  task automatic case_vin_zero();
    int code, sar_code;
    logic [6:0] low_level, high_level;
    begin_case("vin_zero");
    convert(0.0, code, sar_code, low_level, high_level);
    check(sar_code == 31, $sformatf("SAR code %0d at 0 V, expected 31", sar_code));
    check(low_level === level_code(30) && high_level === level_code(34),
          $sformatf("window %0d..%0d at 0 V, expected 30..34", low_level, high_level));
    check(code >= ideal_code(0.0) - 3 && code <= ideal_code(0.0) + 3,
          $sformatf("code %0d at 0 V", code));
    end_case();
  endtask

  // Step the SAR pass across the range
  task automatic case_sar_codes();
    int code, sar_code;
    logic [6:0] low_level, high_level;
    real volts, position;
    begin_case("sar_codes");
    for (int n = 0; n < 64; n++) begin
      for (int tenths = 3; tenths <= 7; tenths += 4) begin
        volts = (n + tenths / 10.0) * 0.0375 - 1.2;
        position = coarse_position(volts);
        convert(volts, code, sar_code, low_level, high_level);
        check(sar_code == ideal_sar(position),
              $sformatf("SAR code %0d at %.1f coarse LSB, expected %0d", sar_code, position, ideal_sar(position)));
      end
    end
    end_case();
  endtask

  // Convert DC inputs across +-1.1 V
  task automatic case_dc_accuracy();
    int code, sar_code, worst;
    logic [6:0] low_level, high_level;
    real volts;
    begin_case("dc_accuracy");
    worst = 0;
    for (int i = 0; i <= 88; i++) begin
      // Step by 25 mV plus a small stagger, to avoid landing on the same fine phase.
      volts = -1.1 + i * 0.025 + (i % 7) * 0.0011;
      if (volts > 1.1)
        volts = 1.1;
      convert(volts, code, sar_code, low_level, high_level);
      check_code(code, volts, "");
      if (code - ideal_code(volts) > worst)
        worst = code - ideal_code(volts);
      if (ideal_code(volts) - code > worst)
        worst = ideal_code(volts) - code;
    end
    $display("  worst DC error %0d LSB over 89 inputs", worst);
    end_case();
  endtask

  // Convert at and beyond the rails
  task automatic case_over_range();
    real volts [0:7];
    int  codes [0:7];
    int  code, sar_code;
    logic [6:0] low_level, high_level;
    begin_case("over_range");
    volts[0] = -1.3;
    volts[1] = -1.25;
    volts[2] = -1.2;
    volts[3] = -1.19;
    volts[4] = 1.19;
    volts[5] = 1.2;
    volts[6] = 1.25;
    volts[7] = 1.3;
    for (int i = 0; i < 8; i++) begin
      convert(volts[i], code, sar_code, low_level, high_level);
      codes[i] = code;
      $display("  %.2f V gives %0d (SAR code %0d, window %0d..%0d)", volts[i], codes[i], sar_code, low_level, high_level);
      if (volts[i] <= -1.2)
        check(codes[i] == 0, $sformatf("code %0d at %.2f V, expected 0", codes[i], volts[i]));
      if (volts[i] >= 1.2)
        check(codes[i] == TOP_CODE, $sformatf("code %0d at %.2f V, expected %0d", codes[i], volts[i], TOP_CODE));
      check(volts[i] < 0.0 ? codes[i] < 16384 : codes[i] > 16384,
            $sformatf("wrapped code %0d at %.2f V", codes[i], volts[i]));
      if (i > 0)
        check(codes[i] >= codes[i - 1], $sformatf("code falls from %.2f to %.2f V", volts[i - 1], volts[i]));
    end
    end_case();
  endtask

  // Hold one input over four conversions
  task automatic case_steady_valid();
    int pulses, last_pulse, edge_number, first_code;
    logic [14:0] code;
    begin_case("steady_valid");
    while (!(az && samp && clk))
      next_edge();
    model.vin = 0.4321;
    pulses = 0;
    last_pulse = 0;
    first_code = -1;
    code = dout;

    // Run four whole conversions, the last two without test mode
    for (edge_number = 1; edge_number <= 4 * CYCLES; edge_number++) begin
      next_edge();
      test_mode = edge_number < 2 * CYCLES;
      if (valid === 1'b1) begin
        pulses++;
        check(last_pulse == 0 || edge_number - last_pulse == CYCLES,
              $sformatf("valid %0d cycles after the previous one", edge_number - last_pulse));
        last_pulse = edge_number;
        if (first_code < 0)
          first_code = int'(dout);
        else
          check(int'(dout) == first_code, $sformatf("code %0d differs from %0d on a steady input", dout, first_code));
        code = dout;
      end else begin
        check(dout === code, $sformatf("dout moved without valid at edge %0d", edge_number));
      end
      if (!test_mode)
        check(test_out === 1'b0, "test_out high without test mode");
    end
    check(pulses == 4, $sformatf("%0d valid pulses in four conversions", pulses));
    check(last_pulse == 4 * CYCLES, "last valid not at the end of the fourth conversion");
    test_mode = 1'b1;
    end_case();
  endtask

  // Offset the SAR comparator by almost half a coarse LSB
  task automatic case_sar_offset();
    int code, sar_code;
    logic [6:0] low_level, high_level;
    real volts;
    begin_case("sar_offset");
    for (int sign = -1; sign <= 1; sign += 2) begin
      model.offset_sar = sign * 0.45 * COARSE_LSB;
      for (int i = 0; i < 12; i++) begin
        volts = -1.05 + i * 0.19;
        convert(volts, code, sar_code, low_level, high_level);
        check_code(code, volts, $sformatf("with %.2f LSB SAR offset", model.offset_sar / COARSE_LSB));
      end
    end
    model.offset_sar = 0.0;
    end_case();
  endtask

  // Count test_out high without test mode, a settling step after each change
  int test_out_leaks = 0;

  always @(test_mode, test_out) begin
    #(0.001);
    if (!test_mode && test_out !== 1'b0)
      test_out_leaks++;
  end

  // Wait for the valid that ends a conversion and return its code
  task automatic read_valid(output int code);
    int edge_number;
    for (edge_number = 1; edge_number <= CYCLES + 1 && valid !== 1'b1; edge_number++)
      next_edge();
    check(valid === 1'b1, "no valid within one conversion");
    code = int'(dout);
  endtask

  // Assert rst_n in the middle of a conversion, then convert after release
  task automatic case_reset_mid_conversion();
    int code, sar_code;
    logic [6:0] low_level, high_level;
    real volts;
    begin_case("reset_mid_conversion");

    // Start a conversion of one input and cut it in the fine pass
    while (!(az && samp && clk))
      next_edge();
    model.vin = -0.7321;
    repeat (52) @(posedge clk);
    #(0.29 * 2.0 * HALF_PERIOD);
    rst_n = 1'b0;
    #(SETTLE);
    check_reset_outputs("just after rst_n fell in the fine pass");
    repeat (4) @(posedge clk);

    // Release off the edge and convert another input
    #(0.27 * 2.0 * HALF_PERIOD);
    rst_n = 1'b1;
    volts = 0.3517;
    convert(volts, code, sar_code, low_level, high_level);
    check_sar(sar_code, volts, "after reset");
    check_code(code, volts, "after reset");

    // Cut the next one in the SAR pass and convert again
    repeat (3) @(posedge clk);
    #(0.55 * 2.0 * HALF_PERIOD);
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #(0.93 * 2.0 * HALF_PERIOD);
    rst_n = 1'b1;
    volts = -1.0443;
    convert(volts, code, sar_code, low_level, high_level);
    check_sar(sar_code, volts, "after a reset in the SAR pass");
    check_code(code, volts, "after a reset in the SAR pass");
    end_case();
  endtask

  // Toggle test_mode in the middle of a conversion
  task automatic case_test_mode_toggle();
    int code, sar_code, leaks;
    logic [6:0] low_level, high_level;
    real volts;
    begin_case("test_mode_toggle");
    leaks = test_out_leaks;

    // Toggle off the clock edges in the SAR pass and in the fine pass
    while (!(az && samp && clk))
      next_edge();
    volts = 0.8125;
    model.vin = volts;
    repeat (3) @(posedge clk);
    #(0.41 * 2.0 * HALF_PERIOD);
    test_mode = 1'b0;
    repeat (2) @(posedge clk);
    #(0.66 * 2.0 * HALF_PERIOD);
    test_mode = 1'b1;
    repeat (30) @(posedge clk);
    #(0.18 * 2.0 * HALF_PERIOD);
    test_mode = 1'b0;
    repeat (20) @(posedge clk);
    #(0.73 * 2.0 * HALF_PERIOD);
    test_mode = 1'b1;
    repeat (10) @(posedge clk);
    #(0.5 * 2.0 * HALF_PERIOD);
    test_mode = 1'b0;
    read_valid(code);
    check_code(code, volts, "with test_mode toggled");

    // Convert without test mode, then with it
    volts = -0.2969;
    convert(volts, code, sar_code, low_level, high_level);
    check_code(code, volts, "without test mode");
    test_mode = 1'b1;
    volts = 0.5704;
    convert(volts, code, sar_code, low_level, high_level);
    check_sar(sar_code, volts, "after the toggles");
    check_code(code, volts, "after the toggles");
    check(test_out_leaks == leaks,
          $sformatf("test_out high %0d times without test mode", test_out_leaks - leaks));
    end_case();
  endtask

  // Run one conversion from its cycle 0 and read chop in every cycle as + or -, flipping
  // chop_en in the middle of each cycle whose bit is set in flips
  task automatic chop_conversion(input real volts, input logic [CYCLES - 1:0] flips,
                                 output string states, output string expected, output int code);
    while (!(az && samp && clk))
      next_edge();
    model.vin = volts;
    states = "";
    expected = "";
    for (int c = 0; c < CYCLES; c++) begin
      if (c > 0)
        next_edge();
      states = {states, chop === 1'b1 ? "-" : (chop === 1'b0 ? "+" : "x")};
      expected = {expected, crossed(c, chop_en) ? "-" : "+"};
      if (flips[c]) begin
        #(0.4 * 2.0 * HALF_PERIOD);
        chop_en = ~chop_en;
      end
    end
    next_edge();
    code = int'(dout);
    check(valid === 1'b1, $sformatf("no valid at the end of the conversion of %.4f V", volts));
  endtask

  // Chop the fine pass, hold + with chop_en low, and flip chop_en in mid-conversion
  task automatic case_chop();
    string states, expected, chopped, steady;
    int code;
    logic [CYCLES - 1:0] flips;
    begin_case("chop");

    // Spell out + - - + from cycle 8 and + throughout
    chopped = "";
    steady = "";
    for (int c = 0; c < CYCLES; c++) begin
      chopped = {chopped, crossed(c, 1'b1) ? "-" : "+"};
      steady = {steady, "+"};
    end
    check(chopped.substr(8, 15) == "+--++--+" && chopped.substr(96, 97) == "+-",
          $sformatf("reference sequence %s", chopped));

    // Chop with chop_en high
    chop_en = 1'b1;
    chop_conversion(0.2113, '0, states, expected, code);
    check(states == chopped, $sformatf("chop %s with chop_en high, expected %s", states, chopped));
    check_code(code, 0.2113, "with chop_en high");

    // Hold + with chop_en low
    chop_en = 1'b0;
    chop_conversion(-0.6502, '0, states, expected, code);
    check(states == steady, $sformatf("chop %s with chop_en low, expected %s", states, steady));
    check_code(code, -0.6502, "with chop_en low");

    // Flip chop_en in set-up, in the fine pass and for single cycles, then back to high
    chop_en = 1'b1;
    flips = '0;
    flips[7] = 1'b1;
    flips[30] = 1'b1;
    flips[41] = 1'b1;
    flips[60] = 1'b1;
    flips[61] = 1'b1;
    flips[62] = 1'b1;
    flips[80] = 1'b1;
    flips[90] = 1'b1;
    chop_conversion(0.9051, flips, states, expected, code);
    check(states == expected, $sformatf("chop %s with chop_en flipped, expected %s", states, expected));
    check(states != chopped && states != steady, "chop_en flips left no trace on chop");
    check_code(code, 0.9051, "with chop_en flipped");
    check(chop_en === 1'b1, "chop_en not high again after the flips");

    // Chop again after the flips
    chop_conversion(-0.0388, '0, states, expected, code);
    check(states == chopped, $sformatf("chop %s after the flips, expected %s", states, chopped));
    check_code(code, -0.0388, "after the flips");
    end_case();
  endtask

  // Run one conversion from its cycle 0 and count in uses how often each element serves the
  // level that the decision selects, flipping dem_en in phase 2 of each fine cycle whose bit is
  // set in flips. static_uses holds the same count for elements taken from 0 every cycle.
  // Icarus takes no unpacked array as a task port, so both counts are kept here.
  int uses [ELEMENTS];
  int static_uses [ELEMENTS];

  task automatic shuffle_conversion(input real volts, input logic [CYCLES - 1:0] flips,
                                    output int total, output int code);
    logic [6:0] level, used;
    while (!(az && samp && clk))
      next_edge();
    model.vin = volts;
    total = 0;
    for (int i = 0; i < ELEMENTS; i++) begin
      uses[i] = 0;
      static_uses[i] = 0;
    end
    for (int c = 1; c < CYCLES; c++) begin
      next_edge();
      if (c >= 8) begin
        @(negedge clk);
        #(SETTLE);
        level = dec ? hi : lo;
        used = dec ? up_hi : up_lo;
        total += int'(level[5:3]);
        for (int i = 0; i < ELEMENTS; i++) begin
          uses[i] += int'(used[i]);
          static_uses[i] += int'(level[5:3]) > i;
        end
        if (flips[c]) begin
          #(0.2 * 2.0 * HALF_PERIOD);
          dem_en = ~dem_en;
        end
      end
    end
    next_edge();
    code = int'(dout);
    check(valid === 1'b1, $sformatf("no valid at the end of the conversion of %.4f V", volts));
  endtask

  function automatic string use_list(input bit from_zero);
    use_list = "";
    for (int i = 0; i < ELEMENTS; i++)
      use_list = {use_list, $sformatf(" %0d", from_zero ? static_uses[i] : uses[i])};
  endfunction

  // Shuffle the upper elements with dem_en high, hold them from element 0 with dem_en low,
  // and flip dem_en in mid-conversion
  task automatic case_shuffle();
    real volts [0:5];
    int  total, code, spread;
    bit  balanced, fixed;
    logic [CYCLES - 1:0] flips;
    begin_case("shuffle");
    volts[0] = -1.1713;
    volts[1] = -0.4113;
    volts[2] = 0.0;
    volts[3] = 0.2871;
    volts[4] = 0.9302;
    volts[5] = 1.1687;

    // Data-weighted averaging serves the elements in turn, so after a sum of m of S every
    // element has served S / 7 times, rounded down or up, and the first S mod 7 of them once more.
    dem_en = 1'b1;
    for (int n = 0; n < 6; n++) begin
      shuffle_conversion(volts[n], '0, total, code);
      balanced = 1'b1;
      for (int i = 0; i < ELEMENTS; i++)
        balanced &= uses[i] == total / ELEMENTS + (i < total % ELEMENTS ? 1 : 0);
      $display("  %.4f V with dem_en high: sum of m %0d, uses%s", volts[n], total, use_list(1'b0));
      check_elements(balanced, $sformatf("element uses%s at %.4f V for a sum of m of %0d",
                                         use_list(1'b0), volts[n], total));
      check_code(code, volts[n], "with dem_en high");
    end

    // Every level takes its elements from element 0 with dem_en low
    dem_en = 1'b0;
    for (int n = 0; n < 6; n += 2) begin
      shuffle_conversion(volts[n + 1], '0, total, code);
      fixed = 1'b1;
      for (int i = 0; i < ELEMENTS; i++)
        fixed &= uses[i] == static_uses[i];
      $display("  %.4f V with dem_en low: uses%s", volts[n + 1], use_list(1'b0));
      check_elements(fixed, $sformatf("element uses%s at %.4f V with dem_en low, expected%s",
                                      use_list(1'b0), volts[n + 1], use_list(1'b1)));
      check_code(code, volts[n + 1], "with dem_en low");
    end

    // Flip dem_en in the fine pass, for single cycles and for longer stretches
    dem_en = 1'b1;
    flips = '0;
    flips[20] = 1'b1;
    flips[21] = 1'b1;
    flips[22] = 1'b1;
    flips[50] = 1'b1;
    flips[71] = 1'b1;
    flips[90] = 1'b1;
    shuffle_conversion(0.5519, flips, total, code);
    spread = 0;
    for (int i = 0; i < ELEMENTS; i++)
      spread = uses[i] - static_uses[i] > spread ? uses[i] - static_uses[i] : spread;
    check_elements(spread > 0, $sformatf("element uses%s with dem_en flipped, the same as from element 0",
                                         use_list(1'b0)));
    check_code(code, 0.5519, "with dem_en flipped");
    check(dem_en === 1'b1, "dem_en not high again after the flips");
    end_case();
  endtask

  // Run the cases
  initial begin
    case_helpers();
    case_reset_release();
    case_vin_zero();
    case_sar_codes();
    case_dc_accuracy();
    case_over_range();
    case_steady_valid();
    case_sar_offset();
    case_reset_mid_conversion();
    case_test_mode_toggle();
    case_chop();
    case_shuffle();
    $display("ELEMENTS checks=%0d failed=%0d", element_checks, element_failures);
    if (FOUR_STATE)
      $display("SUMMARY cases=%0d failed=%0d checks=%0d unknown_outputs=%0d",
               total_cases, failed_cases, total_checks, unknown_outputs);
    else
      $display("SUMMARY cases=%0d failed=%0d checks=%0d unknown_outputs=na",
               total_cases, failed_cases, total_checks);
    $finish;
  end

endmodule
