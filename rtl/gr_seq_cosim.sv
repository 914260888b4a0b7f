// gr_seq with one input and one output vector for d_cosim
`timescale 1ns / 1ps

module gr_seq_cosim (
    input  logic [0:13] pins_in,
    output logic [0:14] pins_out
);

  // Element 0 of each d_cosim vector arrives as the leftmost bit, so index 0
  // here is the first pin listed on the SPICE instance.

  gr_seq sequencer (
      .CLK  (pins_in[0]),
      .RSTN (pins_in[1]),
      .CEN  (pins_in[2]),
      .WEN  (pins_in[3]),
      .A    ({pins_in[9], pins_in[8], pins_in[7], pins_in[6], pins_in[5], pins_in[4]}),
      .D    ({pins_in[13], pins_in[12], pins_in[11], pins_in[10]}),
      .RA   ({pins_out[3], pins_out[2], pins_out[1], pins_out[0]}),
      .CA   ({pins_out[5], pins_out[4]}),
      .WLE  (pins_out[6]),
      .CSE  (pins_out[7]),
      .RDEN (pins_out[8]),
      .WE   (pins_out[9]),
      .DW   ({pins_out[13], pins_out[12], pins_out[11], pins_out[10]}),
      .DLPRE(pins_out[14])
  );

endmodule
