// gr_clkgate as the kit's own clock gate, for the OpenROAD flow
module gr_clkgate (
    input  CLK,
    input  GATE,
    output GCLK
);

  sky130_fd_sc_hd__dlclkp_1 gate (
      .CLK (CLK),
      .GATE(GATE),
      .GCLK(GCLK)
  );

endmodule
