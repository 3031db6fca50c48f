// narzoom conversion controller

module narzoom_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        test_mode,
  input  logic        dec,
  input  logic        chop_en,
  input  logic        dem_en,
  output logic        samp,
  output logic        sar,
  output logic        fine,
  output logic        az,
  output logic [6:0]  lo,
  output logic [6:0]  hi,
  output logic [14:0] dout,
  output logic        valid,
  output logic        test_out,
  output logic        chop,
  output logic [6:0]  up_lo,
  output logic [6:0]  up_hi
);

  `include "narzoom_loop.svh"

  localparam logic [6:0] LAST_CYCLE = 7'd97;
  // Park the counter above the last cycle in reset, so the first edge after
  // release starts cycle 0 without ending a conversion.
  localparam logic [6:0] IDLE = 7'd127;

  // Map a level to its code, the extra unit in bit 6
  function automatic logic [6:0] level(input logic [6:0] index);
    level = (index == 7'd64) ? 7'h7f : index;
  endfunction

  // Take count upper elements in turn, starting at element first
  function automatic logic [6:0] elements(input logic [2:0] count, input logic [2:0] first);
    logic [6:0]  block;
    logic [13:0] shifted;
    block    = 7'((8'd1 << count) - 8'd1);
    shifted  = {7'd0, block} << first;
    elements = shifted[6:0] | shifted[13:7];
  endfunction

  // Step the pointer on by count elements, modulo 7
  function automatic logic [2:0] advance(input logic [2:0] first, input logic [2:0] count);
    logic [3:0] sum;
    sum     = {1'b0, first} + {1'b0, count};
    advance = (sum >= 4'd7) ? 3'(sum - 4'd7) : sum[2:0];
  endfunction

  // Synchronise the release of rst_n
  logic [1:0] release_sync;
  logic       run_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};

  assign run_n = release_sync[1];

  // Count cycles
  logic [6:0] cycle, next_cycle;
  logic       sar_decision;

  assign next_cycle   = (cycle >= LAST_CYCLE) ? 7'd0 : cycle + 7'd1;
  assign sar_decision = (cycle >= 7'd1) && (cycle <= 7'd6);

  // Search the SAR code
  logic [5:0] code, next_code, probe, next_probe;

  always_comb begin
    next_code  = code;
    next_probe = probe;
    if (next_cycle == 7'd0) begin
      next_code  = 6'b100000;
      next_probe = 6'b100000;
    end else if (sar_decision) begin
      next_code  = (code & ~probe) | (dec ? probe : 6'd0) | (probe >> 1);
      next_probe = probe >> 1;
    end
  end

  // Select levels k - 2 and k + 2
  logic [6:0] centre, next_lo, next_hi;

  always_comb begin
    centre = {1'b0, next_code} + 7'd1;
    if (centre < 7'd2)
      centre = 7'd2;
    else if (centre > 7'd62)
      centre = 7'd62;

    if (next_cycle <= 7'd6) begin
      next_lo = {1'b0, next_code};
      next_hi = {1'b0, next_code};
    end else begin
      next_lo = level(centre - 7'd2);
      next_hi = level(centre + 7'd2);
    end
  end

  // Capture the fine decision in mid-cycle
  // The comparator fires just after each rising edge of the fine pass, so its
  // decision is taken on the falling edge, half a cycle clear of either change.
  logic fine_bit;

  always_ff @(negedge clk or negedge run_n)
    if (!run_n) fine_bit <= 1'b0;
    else        fine_bit <= dec;

  // Take the upper elements of the trial code at pointer 0 in the SAR pass
  logic [6:0] search_lo, search_hi;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      search_lo <= 7'd0;
      search_hi <= 7'd0;
    end else begin
      search_lo <= elements(next_lo[5:3], 3'd0);
      search_hi <= elements(next_hi[5:3], 3'd0);
    end

  // Shuffle the upper elements in the fine pass
  // The vectors are registered on the falling edge, so they reach the legs in the
  // non-overlap gap before phase 2 and never race the end of phase 2. The pointer
  // moves on by the m of the level that the same decision selects.
  logic [6:0] shuffled_lo, shuffled_hi;
  logic [2:0] pointer, start;

  assign start = dem_en ? pointer : 3'd0;

  always_ff @(negedge clk or negedge run_n)
    if (!run_n) begin
      pointer     <= 3'd0;
      shuffled_lo <= 7'd0;
      shuffled_hi <= 7'd0;
    end else begin
      shuffled_lo <= elements(lo[5:3], start);
      shuffled_hi <= elements(hi[5:3], start);
      pointer     <= (fine && dem_en) ? advance(pointer, dec ? hi[5:3] : lo[5:3]) : 3'd0;
    end

  // Outside the fine pass the shuffled vectors copy the search vectors half a cycle
  // later, so the select turns at the start of cycle 8 with both sides equal.
  assign up_lo = fine ? shuffled_lo : search_lo;
  assign up_hi = fine ? shuffled_hi : search_hi;

  // Accumulate the bitstream twice
  logic [6:0]  acc1, next_acc1;
  logic [11:0] acc2, next_acc2;

  assign next_acc1 = acc1 + {6'd0, fine_bit};
  assign next_acc2 = acc2 + {5'd0, next_acc1};

  // Scale and saturate the result
  logic signed [29:0] scaled, shifted;
  logic        [10:0] fine_code;
  logic        [15:0] sum;
  logic        [14:0] result;

  assign scaled    = $signed({18'd0, next_acc2} * 30'(LOOP_MULT) - 30'(LOOP_OFFSET));
  assign shifted   = scaled >>> LOOP_SHIFT;
  assign fine_code = (shifted < 0) ? 11'd0 : (shifted > 30'sd2047) ? 11'd2047 : shifted[10:0];

  // lo holds level k - 2 in the fine pass, which never reaches 64.
  assign sum    = {1'b0, lo[5:0], 9'd0} + {5'd0, fine_code};
  assign result = sum[15] ? 15'h7fff : sum[14:0];

  // Gate the decisions to the test output
  logic window;

  // In test mode test_out carries the SAR decisions MSB first in cycles 1..6
  // and the fine bitstream in cycles 8..97, and it is low otherwise.
  assign test_out = test_mode & dec & window;

  // Chop + - - + from the first fine cycle
  // Fine cycle j = cycle - 8 keeps the two low bits of cycle, so the crossed cycles
  // (j mod 4 of 1 or 2) are those whose two low bits differ.
  logic next_chop;

  assign next_chop = chop_en && (next_cycle >= 7'd8) && (next_cycle[1] ^ next_cycle[0]);

  // Register the state and outputs
  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      cycle  <= IDLE;
      code   <= 6'd0;
      probe  <= 6'd0;
      acc1   <= 7'd0;
      acc2   <= 12'd0;
      samp   <= 1'b0;
      sar    <= 1'b0;
      fine   <= 1'b0;
      az     <= 1'b1;
      window <= 1'b0;
      lo     <= 7'd0;
      hi     <= 7'd0;
      dout   <= 15'd0;
      valid  <= 1'b0;
      chop   <= 1'b0;
    end else begin
      cycle  <= next_cycle;
      code   <= next_code;
      probe  <= next_probe;
      samp   <= (next_cycle == 7'd0) || (next_cycle >= 7'd8);
      sar    <= next_cycle <= 7'd6;
      fine   <= next_cycle >= 7'd8;
      az     <= next_cycle == 7'd0;
      window <= ((next_cycle >= 7'd1) && (next_cycle <= 7'd6)) || (next_cycle >= 7'd8);
      lo     <= next_lo;
      hi     <= next_hi;
      valid  <= cycle == LAST_CYCLE;
      chop   <= next_chop;

      if (next_cycle == 7'd0) begin
        acc1 <= 7'd0;
        acc2 <= 12'd0;
      end else if (fine) begin
        acc1 <= next_acc1;
        acc2 <= next_acc2;
      end

      if (cycle == LAST_CYCLE)
        dout <= result;
    end

endmodule
