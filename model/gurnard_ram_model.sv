// Timed real-number model of gurnard_ram. The sequencer is the RTL itself;
// the core is a word array read and written on the sequencer's own control
// bus, with Q timed from the rising clock edge and the supply charge of each
// access counted in gr_energy from the lines that the access swings.
`timescale 1ns / 1ps

module gurnard_ram_model #(
    parameter real AccessNs = 12.0
) (
    input  logic       CLK,
    input  logic       RSTN,
    input  logic       CEN,
    input  logic       WEN,
    input  logic [5:0] A,
    input  logic [3:0] D,
    output logic [3:0] Q
);

  wire [3:0] RA, DW;
  wire [1:0] CA;
  wire WLE, CSE, RDEN, WE, DLPRE;

  gr_seq seq (
      .CLK  (CLK),
      .RSTN (RSTN),
      .CEN  (CEN),
      .WEN  (WEN),
      .A    (A),
      .D    (D),
      .RA   (RA),
      .CA   (CA),
      .DW   (DW),
      .WLE  (WLE),
      .CSE  (CSE),
      .RDEN (RDEN),
      .WE   (WE),
      .DLPRE(DLPRE)
  );

  logic [3:0] memory[64];
  wire [5:0] word = {RA, CA};
  realtime last_rise;

  gr_energy energy (
      .CLK   (CLK),
      .CEN   (CEN),
      .RDEN  (RDEN),
      .WE    (WE),
      .DW    (DW),
      .STORED(memory[word]),
      .Q     (Q)
  );

  // Access time of the corner, from the model bench
  real access_ns = AccessNs;

  initial begin
    Q = 4'bx;
    void'($value$plusargs("access_ns=%f", access_ns));
  end

  always @(posedge CLK) last_rise = $realtime;

  // Read
  // The latch decides once, AccessNs after the edge, and only if the access
  // is still open then. Q holds until the next read.
  // The enables and the address registers move on the same clock edge, so
  // the address is taken a picosecond after an enable rises.
  always @(posedge RDEN) begin : read_access
    realtime wait_ns;
    logic [5:0] address;
    #0.001;
    address = word;
    wait_ns = access_ns - ($realtime - last_rise);
    if (wait_ns > 0) #(wait_ns);
    if (RDEN) Q = memory[address];
  end

  // Write
  // The written word settles while WE is high. Reset closes the access early,
  // so the word being written is then unknown.
  always @(posedge WE) begin : write_access
    logic [5:0] address;
    logic [3:0] data;
    #0.001;
    address = word;
    data = DW;
    @(negedge WE);
    memory[address] = RSTN ? data : 4'bx;
  end

endmodule
