// Latch-based clock gate with the pins of the kit's dlclkp
`timescale 1ns / 1ps

module gr_clkgate (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);

  logic enable;

  always_latch
    if (!CLK) enable <= GATE;

  assign GCLK = CLK & enable;

endmodule
