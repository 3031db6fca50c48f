// narzoom controller for d_cosim

// d_cosim maps the first node of a vector to its highest bit, so a deck lists
// the inputs from dem_en down to clk and the outputs from up_hi[6] down to samp.
module narzoom_cosim (
  input  wire [5:0]  in,
  output wire [49:0] out
);

  narzoom_ctrl ctrl (
    .clk       (in[0]),
    .rst_n     (in[1]),
    .test_mode (in[2]),
    .dec       (in[3]),
    .chop_en   (in[4]),
    .dem_en    (in[5]),
    .samp      (out[0]),
    .sar       (out[1]),
    .fine      (out[2]),
    .az        (out[3]),
    .lo        (out[10:4]),
    .hi        (out[17:11]),
    .dout      (out[32:18]),
    .valid     (out[33]),
    .test_out  (out[34]),
    .chop      (out[35]),
    .up_lo     (out[42:36]),
    .up_hi     (out[49:43])
  );

endmodule
