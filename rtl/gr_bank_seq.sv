// Sequencer of the 1 kbit bank. Each of the four arrays has its own gr_seq, and
// A[7:6] reaches it only through its chip enable, so an idle array keeps its
// enables low, its DLPRE high and its address and data registers still. A copy
// of A[7:6] that loads on reads only steers the core outputs onto Q, so Q holds
// across writes and idle cycles, as the macro's does.
`timescale 1ns / 1ps

module gr_bank_seq (
    input  logic            CLK,
    input  logic            RSTN,
    input  logic            CEN,
    input  logic            WEN,
    input  logic [7:0]      A,
    input  logic [3:0]      D,
    input  logic [3:0][3:0] CQ,
    output logic [3:0][3:0] RA,
    output logic [3:0][1:0] CA,
    output logic [3:0][3:0] DW,
    output logic [3:0]      WLE,
    output logic [3:0]      CSE,
    output logic [3:0]      RDEN,
    output logic [3:0]      WE,
    output logic [3:0]      DLPRE,
    output logic [3:0]      Q
);

  logic [3:0] array_cen;
  logic read_clock;
  logic [1:0] read_select;

  // One sequencer an array
  // We select the array through its chip enable, not by gating shared enables
  // with a registered A[7:6]. Such an AND pulses the last array's enables at
  // each rising edge that changes the array, because the select register sits
  // behind the clock gate and settles after the toggle flops have opened the
  // access. Here each enable comes straight from its own toggle pair.

  genvar k;
  generate
    for (k = 0; k < 4; k++) begin : array
      assign array_cen[k] = CEN || A[7:6] != k;

      gr_seq sequencer (
          .CLK  (CLK),
          .RSTN (RSTN),
          .CEN  (array_cen[k]),
          .WEN  (WEN),
          .A    (A[5:0]),
          .D    (D),
          .RA   (RA[k]),
          .CA   (CA[k]),
          .DW   (DW[k]),
          .WLE  (WLE[k]),
          .CSE  (CSE[k]),
          .RDEN (RDEN[k]),
          .WE   (WE[k]),
          .DLPRE(DLPRE[k])
      );
    end
  endgenerate

  // Read select
  // It loads on reads only. Reset points it at array 0, so Q is known from
  // reset on, and the enables do not depend on it.

  gr_clkgate read_gate (
      .CLK (CLK),
      .GATE(!CEN && WEN),
      .GCLK(read_clock)
  );

  always_ff @(posedge read_clock or negedge RSTN)
    if (!RSTN) read_select <= 2'd0;
    else read_select <= A[7:6];

  assign Q = CQ[read_select];

endmodule
