// narzoom analog core model

`timescale 1ns / 1ps

module narzoom_model (
  input  logic       clk,
  input  logic       sar,
  input  logic       fine,
  input  logic       az,
  input  logic [6:0] lo,
  input  logic [6:0] hi,
  input  logic [6:0] up_lo,
  input  logic [6:0] up_hi,
  input  logic       chop,
  output logic       dec
);

  // Binary groups 0, 1 and 2 and the extra unit, then the upper elements
  localparam int  GROUPS = 4;
  localparam int  EXTRA = 3;
  localparam int  ELEMENTS = 7;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real DECISION_DELAY = 5.0;

  // Input, set by the testbench at any time and sampled by the DAC
  real vin = 0.0;

  // Switches
  bit  noise_on = 1'b1;
  bit  forced_offset = 1'b0;
  real forced_offset_value = 0.0;

  // Parameters, ideal until a parameter file is read
  real vrefp = 1.5;
  real vrefn = 0.3;
  real vcm = 0.9;
  real temperature = 27.0;
  real dac_p [GROUPS];
  real dac_n [GROUPS];
  real element_p [ELEMENTS];
  real element_n [ELEMENTS];
  real dac_par_p = 0.0;
  real dac_par_n = 0.0;
  real cint1_p = 12.8e-12 / 1.5;
  real cint1_n = 12.8e-12 / 1.5;
  real cint2_p = 1.0e-12;
  real cint2_n = 1.0e-12;
  real c2s_p = 0.4e-12;
  real c2s_n = 0.4e-12;
  real cfb_p = 0.15e-12;
  real cfb_n = 0.15e-12;
  real par2_p = 0.0;
  real par2_n = 0.0;
  real gain1 = 1.0e12;
  real gain2 = 1.0e12;
  real swing1 = 10.0;
  real swing2 = 10.0;
  real offset_fine = 0.0;
  real offset_sar = 0.0;
  real autozero_noise = 0.0;
  real ota_noise = 0.0;
  real comparator_noise = 0.0;
  int  seed = 1;

  // Loop terms and state
  real dac_total_p, dac_total_n, top_total_p, top_total_n;
  real leak1, leak2, error1, error2;
  real frozen = 0.0;
  real vin_held = 0.0;
  real vin_sampled = 0.0;
  real x1 = 0.0;
  real x2 = 0.0;
  real x1_peak = 0.0;
  real x2_peak = 0.0;
  int  clipped = 0;

  initial begin
    string path;
    for (int g = 0; g < GROUPS; g++) begin
      dac_p[g] = 200.0e-15 * (g == EXTRA ? 1 : 2 ** g);
      dac_n[g] = dac_p[g];
    end
    for (int e = 0; e < ELEMENTS; e++) begin
      element_p[e] = 1.6e-12;
      element_n[e] = 1.6e-12;
    end
    if ($value$plusargs("model_params=%s", path))
      load(path);
    else
      derive();
    dec = 1'b0;
  end

  // Read a parameter file of "name value" lines
  task automatic load(input string path);
    int    file, count, group, element;
    string name, line;
    real   value;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("MODEL ERROR: no parameter file %s", path);
      $finish;
    end
    count = 0;
    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
        continue;
      if ($sscanf(line, "%s %f", name, value) != 2) begin
        $display("MODEL ERROR: unreadable line in %s: %s", path, line);
        $finish;
      end
      count++;
      if ($sscanf(name, "dac_p_u%d", element) == 1 && element >= 0 && element < ELEMENTS)
        element_p[element] = value;
      else if ($sscanf(name, "dac_n_u%d", element) == 1 && element >= 0 && element < ELEMENTS)
        element_n[element] = value;
      else if ($sscanf(name, "dac_p_%d", group) == 1 && group_index(group) >= 0)
        dac_p[group_index(group)] = value;
      else if ($sscanf(name, "dac_n_%d", group) == 1 && group_index(group) >= 0)
        dac_n[group_index(group)] = value;
      else
        case (name)
          "vrefp": vrefp = value;
          "vrefn": vrefn = value;
          "vcm": vcm = value;
          "temperature": temperature = value;
          "dac_par_p": dac_par_p = value;
          "dac_par_n": dac_par_n = value;
          "cint1_p": cint1_p = value;
          "cint1_n": cint1_n = value;
          "cint2_p": cint2_p = value;
          "cint2_n": cint2_n = value;
          "c2s_p": c2s_p = value;
          "c2s_n": c2s_n = value;
          "cfb_p": cfb_p = value;
          "cfb_n": cfb_n = value;
          "par2_p": par2_p = value;
          "par2_n": par2_n = value;
          "gain1": gain1 = value;
          "gain2": gain2 = value;
          "swing1": swing1 = value;
          "swing2": swing2 = value;
          "offset_fine": offset_fine = value;
          "offset_sar": offset_sar = value;
          "autozero_noise": autozero_noise = value;
          "ota_noise": ota_noise = value;
          "comparator_noise": comparator_noise = value;
          "seed": seed = $rtoi(value);
          default: begin
            $display("MODEL ERROR: unknown parameter %s in %s", name, path);
            $finish;
          end
        endcase
    end
    $fclose(file);
    if (count == 0) begin
      $display("MODEL ERROR: %s holds no parameters", path);
      $finish;
    end
    derive();
  endtask

  // Map a code bit to its binary group, or to -1 for the upper bits
  function automatic int group_index(input int bit_number);
    if (bit_number >= 0 && bit_number < EXTRA)
      group_index = bit_number;
    else if (bit_number == 6)
      group_index = EXTRA;
    else
      group_index = -1;
  endfunction

  function automatic int code_bit(input int g);
    code_bit = (g == EXTRA) ? 6 : g;
  endfunction

  // Derive the leak and gain-error terms of both integrators
  // The DAC joins the first summing node in phase 2, and both C2s and Cfb share the
  // top plate that joins the second, so those capacitors set each leak.
  task automatic derive();
    dac_total_p = 0.0;
    dac_total_n = 0.0;
    for (int g = 0; g < GROUPS; g++) begin
      dac_total_p += dac_p[g];
      dac_total_n += dac_n[g];
    end
    for (int e = 0; e < ELEMENTS; e++) begin
      dac_total_p += element_p[e];
      dac_total_n += element_n[e];
    end
    top_total_p = dac_total_p + dac_par_p;
    top_total_n = dac_total_n + dac_par_n;
    leak1 = (dac_total_p + dac_total_n) / (gain1 * (cint1_p + cint1_n));
    error1 = (top_total_p + top_total_n + cint1_p + cint1_n) / (gain1 * (cint1_p + cint1_n));
    leak2 = (c2s_p + c2s_n + cfb_p + cfb_n) / (gain2 * (cint2_p + cint2_n));
    error2 = (c2s_p + c2s_n + cfb_p + cfb_n + par2_p + par2_n + cint2_p + cint2_n)
             / (gain2 * (cint2_p + cint2_n));
  endtask

  // Draw a unit normal value from the model's own seed
  function automatic real normal();
    normal = $itor($dist_normal(seed, 0, 1000000)) / 1.0e6;
  endfunction

  // Return the bottom-plate voltage of a group or element on one side
  // A selected one goes to vrefp on the P side and to vrefn on the N side. In the SAR pass
  // the extra unit is parked at vcm.
  function automatic real bottom(input bit selected, input bit parked, input bit p_side);
    if (parked)
      bottom = vcm;
    else
      bottom = (selected == p_side) ? vrefp : vrefn;
  endfunction

  // Return the charge difference that a level draws from inputs held on the bottom plates
  // The binary groups follow the level code and the upper elements their own vector.
  function automatic real level_charge(input logic [6:0] code, input logic [6:0] upper, input real held,
                                       input bit search);
    real charge_p, charge_n;
    bit  parked;
    charge_p = 0.0;
    charge_n = 0.0;
    for (int g = 0; g < GROUPS; g++) begin
      parked = search && g == EXTRA;
      charge_p += dac_p[g] * (vcm + held / 2.0 - bottom(code[code_bit(g)], parked, 1'b1));
      charge_n += dac_n[g] * (vcm - held / 2.0 - bottom(code[code_bit(g)], parked, 1'b0));
    end
    for (int e = 0; e < ELEMENTS; e++) begin
      charge_p += element_p[e] * (vcm + held / 2.0 - bottom(upper[e], 1'b0, 1'b1));
      charge_n += element_n[e] * (vcm - held / 2.0 - bottom(upper[e], 1'b0, 1'b0));
    end
    level_charge = charge_p - charge_n;
  endfunction

  function automatic real limit(input real value, input real bound);
    if (value > bound)
      limit = bound;
    else if (value < -bound)
      limit = -bound;
    else
      limit = value;
  endfunction

  function automatic real comparator_offset(input bit search);
    if (forced_offset)
      comparator_offset = forced_offset_value;
    else
      comparator_offset = search ? offset_sar : offset_fine;
  endfunction

  function automatic real decision_noise();
    decision_noise = noise_on ? comparator_noise * normal() : 0.0;
  endfunction

  // Sample, search or integrate at the start of phase 2
  always @(negedge clk) begin
    real charge, top, x1_before, feedback;
    #(DECISION_DELAY);
    vin_sampled = vin;

    if (az) begin
      vin_held = vin;
      x1 = 0.0;
      x2 = 0.0;
      frozen = noise_on ? autozero_noise * normal() : 0.0;

    end else if (sar) begin
      // The top plates float, so the level's charge divides over their whole capacitance.
      top = level_charge(lo, up_lo, vin_held, 1'b1) / ((top_total_p + top_total_n) / 2.0);
      dec = top + comparator_offset(1'b1) + decision_noise() > 0.0;

    end else if (fine) begin
      // Input, frozen auto-zero error and sampled noise enter as charge on the DAC. The chopper
      // reverses OTA1 together with its stored correction, so the frozen error takes the chop sign.
      charge = level_charge(dec ? hi : lo, dec ? up_hi : up_lo, vin_sampled, 1'b0)
               + (dac_total_p + dac_total_n) / 2.0
                 * ((chop ? -frozen : frozen) + (noise_on ? ota_noise * normal() : 0.0));
      x1_before = x1;
      x1 = (1.0 - leak1) * x1 + (1.0 - error1) * charge / ((cint1_p + cint1_n) / 2.0);
      if (x1 > swing1 || x1 < -swing1)
        clipped++;
      x1 = limit(x1, swing1);

      feedback = dec ? 1.0 : -1.0;
      x2 = (1.0 - leak2) * x2
           + (1.0 - error2) * ((c2s_p + c2s_n) * x1_before - (cfb_p + cfb_n) * (vrefp - vrefn) * feedback)
             / (cint2_p + cint2_n);
      if (x2 > swing2 || x2 < -swing2)
        clipped++;
      x2 = limit(x2, swing2);

      if (x1 > x1_peak || -x1 > x1_peak)
        x1_peak = x1 > 0.0 ? x1 : -x1;
      if (x2 > x2_peak || -x2 > x2_peak)
        x2_peak = x2 > 0.0 ? x2 : -x2;
    end
  end

  // Fire the fine-pass comparator just after the rising edge
  always @(posedge clk) begin
    #(DECISION_DELAY);
    if (fine)
      dec = x2 + comparator_offset(1'b0) + decision_noise() >= 0.0;
  end

endmodule
