// Supply charge of gurnard_ram, access by access. Each term is a line or a
// block charged from VDD or VPC, with its capacitance measured at the same
// corner by tools/model_bench.tcl and passed in as a plusarg, so a run at
// another corner changes only the numbers.
`timescale 1ns / 1ps

module gr_energy (
    input logic       CLK,
    input logic       CEN,
    input logic       RDEN,
    input logic       WE,
    input logic [3:0] DW,
    input logic [3:0] STORED,
    input logic [3:0] Q
);

  // Supplies (V)
  real vdd = 1.8;
  real vpc = 0.8;

  // Effective capacitances (F), each swung once an access
  real c_seq_read = 0.0;     // sequencer, read cycle
  real c_seq_write = 0.0;    // sequencer, write cycle
  real c_seq_idle = 0.0;     // sequencer, CEN high
  real c_wordline = 0.0;     // word-line and its decoder
  real c_select_read = 0.0;  // selects, complements and reference selects
  real c_select_write = 0.0; // selects, complements and write selects
  real c_timer = 0.0;        // replica read path, read cycle
  real c_timer_write = 0.0;  // replica read path, write cycle
  real c_assist = 0.0;       // column supply drop and return
  real c_sense = 0.0;        // one sense slice, latch and precharge drivers
  real c_sense_write = 0.0;  // one sense slice, write cycle
  real c_out = 0.0;          // one output and its load, charged when Q rises
  real c_cell = 0.0;         // one cell that a write flips

  // Data-line with the selected bit-line, per slice (F), and how far a read
  // of each value takes it below and above VPC (V)
  real c_dataline = 0.0;
  real dip_read0 = 0.0;
  real rise_read0 = 0.0;
  real dip_read1 = 0.0;
  real rise_read1 = 0.0;

  // Leakage of the macro from VDD and VPC together (A)
  real i_leak = 0.0;

  // The enables and the address registers move on the same clock edge, so
  // the stored word and the data are read a picosecond after an enable rises
  localparam realtime Settle = 0.001;

  real total_j = 0.0;
  realtime last_time = 0.0;

  initial begin
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("vpc=%f", vpc));
    void'($value$plusargs("c_seq_read=%f", c_seq_read));
    void'($value$plusargs("c_seq_write=%f", c_seq_write));
    void'($value$plusargs("c_seq_idle=%f", c_seq_idle));
    void'($value$plusargs("c_wordline=%f", c_wordline));
    void'($value$plusargs("c_select_read=%f", c_select_read));
    void'($value$plusargs("c_select_write=%f", c_select_write));
    void'($value$plusargs("c_timer=%f", c_timer));
    void'($value$plusargs("c_timer_write=%f", c_timer_write));
    void'($value$plusargs("c_assist=%f", c_assist));
    void'($value$plusargs("c_sense=%f", c_sense));
    void'($value$plusargs("c_sense_write=%f", c_sense_write));
    void'($value$plusargs("c_out=%f", c_out));
    void'($value$plusargs("c_cell=%f", c_cell));
    void'($value$plusargs("c_dataline=%f", c_dataline));
    void'($value$plusargs("dip_read0=%f", dip_read0));
    void'($value$plusargs("rise_read0=%f", rise_read0));
    void'($value$plusargs("dip_read1=%f", dip_read1));
    void'($value$plusargs("rise_read1=%f", rise_read1));
    void'($value$plusargs("i_leak=%f", i_leak));
  end

  function automatic int ones(input logic [3:0] bits);
    return int'(bits[0] === 1'b1) + int'(bits[1] === 1'b1) + int'(bits[2] === 1'b1) + int'(bits[3] === 1'b1);
  endfunction

  // Leakage up to now
  task automatic leak();
    total_j += i_leak * vdd * ($realtime - last_time) * 1e-9;
    last_time = $realtime;
  endtask

  // Read: sequencer, word-line, selects, timer and four slices from VDD. Each
  // slice's data-lines dip and are restored up to VPC, and a '1' lifts its
  // line above VPC from VDD.
  always @(posedge RDEN) begin
    int high;
    #(Settle);
    leak();
    high = ones(STORED);
    total_j += vdd * vdd * (c_seq_read + c_wordline + c_select_read + c_timer + 4.0 * c_sense);
    total_j += high * c_dataline * (vpc * dip_read1 + vdd * rise_read1);
    total_j += (4 - high) * c_dataline * (vpc * dip_read0 + vdd * rise_read0);
  end

  // Write: a '1' drives its data-line from VPC up to VDD, and a '0' pulls it
  // to ground, from where the precharge restores it up to VPC. Each cell that
  // flips charges its nodes from VDD.
  always @(posedge WE) begin
    int high;
    #(Settle);
    leak();
    high = ones(DW);
    total_j += vdd * vdd * (c_seq_write + c_wordline + c_select_write + c_assist + c_timer_write + 4.0 * c_sense_write);
    total_j += high * c_dataline * vdd * (vdd - vpc);
    total_j += (4 - high) * c_dataline * vpc * vpc;
    total_j += ones(DW ^ STORED) * c_cell * vdd * vdd;
  end

  // Idle cycle
  always @(posedge CLK)
    if (CEN) begin
      leak();
      total_j += vdd * vdd * c_seq_idle;
    end

  // Outputs that rise
  logic [3:0] last_q = 4'b0000;
  always @(Q) begin
    for (int bit_index = 0; bit_index < 4; bit_index++)
      if (Q[bit_index] === 1'b1 && last_q[bit_index] !== 1'b1) total_j += c_out * vdd * vdd;
    last_q = Q;
  end

  // Energy drawn so far, in J, leakage included
  function automatic real energy_now();
    return total_j + i_leak * vdd * ($realtime - last_time) * 1e-9;
  endfunction

endmodule
