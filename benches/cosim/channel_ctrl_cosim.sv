// Channel controller for d_cosim

`timescale 1ns / 1ps

// Pins in one input and one output vector, MSB first in the deck:
// pins_in  = {clk, rst_n, sen, sdi, comp}
// pins_out = {thr[5:0], enable, hit, sdo}
module channel_ctrl_cosim (
  input  logic [4:0] pins_in,
  output logic [8:0] pins_out
);

  channel_ctrl controller (
    .clk(pins_in[4]),
    .rst_n(pins_in[3]),
    .sen(pins_in[2]),
    .sdi(pins_in[1]),
    .comp(pins_in[0]),
    .thr(pins_out[8:3]),
    .enable(pins_out[2]),
    .hit(pins_out[1]),
    .sdo(pins_out[0])
  );

endmodule
