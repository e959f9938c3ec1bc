// Search logic for d_cosim
`timescale 1ns / 1ps

// pack the pins into one input and one output vector for ngspice
module mppt_cosim (
    input  logic [7:0] pins_in,
    output logic [7:0] pins_out
);
  mppt search (
      .clk    (pins_in[0]),
      .run    (pins_in[1]),
      .cmp    (pins_in[2]),
      .ov     (pins_in[3]),
      .test   (pins_in[4]),
      .tsense (pins_in[5]),
      .msel   (pins_in[7:6]),
      .ser    (pins_out[2:0]),
      .sns    (pins_out[3]),
      .rst_int(pins_out[4]),
      .tst    (pins_out[5]),
      .stop   (pins_out[6]),
      .sleep  (pins_out[7])
  );
endmodule
