// Single-vector wrapper of figslope_ctrl for d_cosim, since vlnggen reorders scalar ports.
module figslope_cosim (
  input  wire [5:0]  pins_in,   // clk rst_n sleep started stopped crossed
  output wire [12:0] pins_out   // clear sleep_flag code[7:0] valid over ready
);

  figslope_ctrl ctrl (
    .clk        (pins_in[5]),
    .rst_n      (pins_in[4]),
    .sleep      (pins_in[3]),
    .started    (pins_in[2]),
    .stopped    (pins_in[1]),
    .crossed    (pins_in[0]),
    .clear      (pins_out[12]),
    .sleep_flag (pins_out[11]),
    .code       (pins_out[10:3]),
    .valid      (pins_out[2]),
    .over       (pins_out[1]),
    .ready      (pins_out[0])
  );

endmodule
