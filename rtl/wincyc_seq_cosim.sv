`timescale 1ns / 1ps

// d_cosim takes a vector's msb first in its port lists, so the instance
// lists read [clk rst_n load code8 ... code0] and
// [busy rst_cycle bit_cycle hold_cycle up down].
module wincyc_seq_cosim (
  input  logic [11:0] pins_in,
  output logic [5:0]  pins_out
);

  wincyc_seq sequencer (
    .clk       (pins_in[11]),
    .rst_n     (pins_in[10]),
    .load      (pins_in[9]),
    .code      (pins_in[8:0]),
    .busy      (pins_out[5]),
    .rst_cycle (pins_out[4]),
    .bit_cycle (pins_out[3]),
    .hold_cycle(pins_out[2]),
    .up        (pins_out[1]),
    .down      (pins_out[0])
  );

endmodule
