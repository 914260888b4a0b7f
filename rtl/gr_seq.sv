// Access sequencer of gurnard-ram. A rising CLK edge with CEN low registers the
// address, and on a write the data, and opens one access: WLE, CSE and RDEN or
// WE rise and DLPRE falls. The falling edge closes it, so every line precharges
// in the low phase.
// Each enable is the XOR of a rising-edge toggle flop and a falling-edge copy of
// it, so only one of its inputs moves at a time and it cannot glitch.
`timescale 1ns / 1ps

module gr_seq (
    input  logic       CLK,
    input  logic       RSTN,
    input  logic       CEN,
    input  logic       WEN,
    input  logic [5:0] A,
    input  logic [3:0] D,
    output logic [3:0] RA,
    output logic [1:0] CA,
    output logic [3:0] DW,
    output logic       WLE,
    output logic       CSE,
    output logic       RDEN,
    output logic       WE,
    output logic       DLPRE
);

  logic read_toggle, read_follow;
  logic write_toggle, write_follow;
  logic read_open, write_open, access_open;
  logic register_clock, data_clock;
  logic [5:0] address;
  logic [3:0] data;

  // Toggles on the rising edge

  always_ff @(posedge CLK or negedge RSTN)
    if (!RSTN) begin
      read_toggle  <= 1'b0;
      write_toggle <= 1'b0;
    end else if (!CEN) begin
      if (WEN) read_toggle <= !read_toggle;
      else write_toggle <= !write_toggle;
    end

  // Copies on the falling edge

  always_ff @(negedge CLK or negedge RSTN)
    if (!RSTN) begin
      read_follow  <= 1'b0;
      write_follow <= 1'b0;
    end else begin
      read_follow  <= read_toggle;
      write_follow <= write_toggle;
    end

  // Enables
  // Read and write keep separate flop pairs. One shared pair gated by a
  // registered write flag would glitch WE on a write followed by a read, where
  // the flag falls on the same edge as the pair opens. RSTN masks the XORs
  // because a pair that clears its two flops at slightly different times
  // would otherwise pulse.

  assign read_open   = (read_toggle ^ read_follow) & RSTN;
  assign write_open  = (write_toggle ^ write_follow) & RSTN;
  assign access_open = read_open | write_open;

  assign RDEN  = read_open;
  assign WE    = write_open;
  assign WLE   = access_open;
  assign CSE   = access_open;
  assign DLPRE = !access_open;

  // Address and data registers
  // They have no reset and load on every clock while RSTN is low. If reset
  // cleared the address while a word-line was still open, the replica-delayed
  // enable would open row 0 with the column still selected and write a word
  // that was never accessed. The data registers load on writes only, because
  // DW matters only under WE and their clocking is charge a read does not need.

  gr_clkgate register_gate (
      .CLK (CLK),
      .GATE(!CEN || !RSTN),
      .GCLK(register_clock)
  );

  gr_clkgate data_gate (
      .CLK (CLK),
      .GATE((!CEN && !WEN) || !RSTN),
      .GCLK(data_clock)
  );

  always_ff @(posedge register_clock) address <= A;

  always_ff @(posedge data_clock) data <= D;

  assign RA = address[5:2];
  assign CA = address[1:0];
  assign DW = data;

endmodule
