// Single-vector wrapper of figslope_ctrl for d_cosim, since vlnggen reorders scalar ports.
module figslope_cosim (
  input  wire [6:0]  pins_in,   // clk rst_n sleep started stopped crossed stop_first
  output wire [13:0] pins_out   // clear sleep_flag code[7:0] valid over early ready
);

  figslope_ctrl ctrl (
    .clk        (pins_in[6]),
    .rst_n      (pins_in[5]),
    .sleep      (pins_in[4]),
    .started    (pins_in[3]),
    .stopped    (pins_in[2]),
    .crossed    (pins_in[1]),
    .stop_first (pins_in[0]),
    .clear      (pins_out[13]),
    .sleep_flag (pins_out[12]),
    .code       (pins_out[11:4]),
    .valid      (pins_out[3]),
    .over       (pins_out[2]),
    .early      (pins_out[1]),
    .ready      (pins_out[0])
  );

endmodule
