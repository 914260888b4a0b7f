// Array gating, read select and reset test of gr_bank_seq in Icarus
`timescale 1ns / 1ps

module gr_bank_seq_tb;

  localparam int RandomCycles = 400;

  // Time from RSTN to cleared enables. The synthesised netlist with the kit's
  // unit-delay models needs a few gate delays, the RTL none.
`ifdef SETTLE
  localparam real Settle = `SETTLE;
`else
  localparam real Settle = 0.01;
`endif

  logic CLK, RSTN, CEN, WEN;
  logic [7:0] A;
  logic [3:0] D;
  logic [3:0][3:0] CQ;
  wire [3:0][3:0] RA;
  wire [3:0][1:0] CA;
  wire [3:0][3:0] DW;
  wire [3:0] WLE, CSE, RDEN, WE, DLPRE, Q;

  gr_bank_seq dut (
      .CLK  (CLK),
      .RSTN (RSTN),
      .CEN  (CEN),
      .WEN  (WEN),
      .A    (A),
      .D    (D),
      .CQ   (CQ),
      .RA   (RA),
      .CA   (CA),
      .DW   (DW),
      .WLE  (WLE),
      .CSE  (CSE),
      .RDEN (RDEN),
      .WE   (WE),
      .DLPRE(DLPRE),
      .Q    (Q)
  );

  integer seed = 2417;
  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      if (failed <= 20) $display("FAIL at %t: %s", $time, what);
    end
  endtask

  // Icarus misreads $isunknown of a concatenation, so reduce instead
  function automatic bit known(input logic [127:0] value);
    return (^value) !== 1'bx;
  endfunction

  function automatic int random_below(input int limit);
    return ($random(seed) & 32'h7fffffff) % limit;
  endfunction

  // Reference model

  bit checking = 0;
  bit in_reset = 0;
  bit [3:0] expect_open = '0;
  bit expect_write = 0;
  logic [3:0][5:0] expect_address;
  logic [3:0][3:0] expect_data;
  logic [1:0] expect_select;
  int accessed = -1;

  always @(posedge CLK) begin
    accessed = -1;
    if (RSTN === 1'b1 && CEN === 1'b0) begin
      accessed = A[7:6];
      expect_open[A[7:6]] = 1;
      expect_write = (WEN === 1'b0);
      if (WEN === 1'b1) expect_select = A[7:6];
    end
    for (int k = 0; k < 4; k++) begin
      if (RSTN === 1'b0 || (CEN === 1'b0 && A[7:6] === k)) expect_address[k] = A[5:0];
      if (RSTN === 1'b0 || (CEN === 1'b0 && WEN === 1'b0 && A[7:6] === k)) expect_data[k] = D;
    end
  end

  always @(negedge CLK) expect_open = '0;

  // Reset closes every access at once and points Q at array 0

  always @(negedge RSTN) begin
    expect_open = '0;
    expect_select = 2'd0;
    #(Settle);
    check(WLE === 4'b0000 && CSE === 4'b0000 && RDEN === 4'b0000 && WE === 4'b0000 && DLPRE === 4'b1111,
          "enables not cleared at once by RSTN");
    check(Q === CQ[0], "Q not from array 0 after RSTN");
  end

  // Edges of each array's enables in one cycle
  // The accessed array's enables rise and fall once, an idle array's never
  // move. The count sees a zero-width pulse too.

  int wle_edges[4], cse_edges[4], rden_edges[4], we_edges[4], dlpre_edges[4];

  for (genvar k = 0; k < 4; k++) begin : watch
    always @(WLE[k]) wle_edges[k]++;
    always @(CSE[k]) cse_edges[k]++;
    always @(RDEN[k]) rden_edges[k]++;
    always @(WE[k]) we_edges[k]++;
    always @(DLPRE[k]) dlpre_edges[k]++;
  end

  int cycle_array, cycle_write;
  int array_changes = 0, reads = 0, writes = 0, idles = 0, previous_array = -1;

  always @(posedge CLK) begin
    cycle_array = accessed;
    cycle_write = expect_write;
  end

  task automatic check_edges();
    for (int k = 0; k < 4; k++) begin
      if (checking) begin
        if (k == cycle_array) begin
          check(wle_edges[k] == 2 && cse_edges[k] == 2 && dlpre_edges[k] == 2,
                $sformatf("array %0d: WLE, CSE, DLPRE moved %0d, %0d, %0d times in its access",
                          k, wle_edges[k], cse_edges[k], dlpre_edges[k]));
          check(cycle_write ? (we_edges[k] == 2 && rden_edges[k] == 0) : (rden_edges[k] == 2 && we_edges[k] == 0),
                $sformatf("array %0d: RDEN moved %0d and WE %0d times in a %s", k, rden_edges[k],
                          we_edges[k], cycle_write ? "write" : "read"));
        end else begin
          check(wle_edges[k] + cse_edges[k] + rden_edges[k] + we_edges[k] + dlpre_edges[k] == 0,
                $sformatf("idle array %0d: enables moved (WLE %0d, CSE %0d, RDEN %0d, WE %0d, DLPRE %0d)",
                          k, wle_edges[k], cse_edges[k], rden_edges[k], we_edges[k], dlpre_edges[k]));
        end
      end
      wle_edges[k] = 0;
      cse_edges[k] = 0;
      rden_edges[k] = 0;
      we_edges[k] = 0;
      dlpre_edges[k] = 0;
    end
    if (checking) begin
      if (cycle_array < 0) idles++;
      else if (cycle_write) writes++;
      else reads++;
      if (cycle_array >= 0) begin
        if (previous_array >= 0 && cycle_array != previous_array) array_changes++;
        previous_array = cycle_array;
      end
    end
  endtask

  // No unknown output at any time after reset

  always @(RA or CA or DW or WLE or CSE or RDEN or WE or DLPRE or Q)
    if (checking) check(known({RA, CA, DW, WLE, CSE, RDEN, WE, DLPRE, Q}), "unknown output");

  // Checks a little after each edge and just before the next

  task automatic check_outputs(input string phase);
    if (in_reset || checking) begin
      for (int k = 0; k < 4; k++) begin
        check(WLE[k] === expect_open[k] && CSE[k] === expect_open[k],
              $sformatf("array %0d: WLE or CSE wrong %s", k, phase));
        check(RDEN[k] === (expect_open[k] && !expect_write), $sformatf("array %0d: RDEN wrong %s", k, phase));
        check(WE[k] === (expect_open[k] && expect_write), $sformatf("array %0d: WE wrong %s", k, phase));
        check(DLPRE[k] === !expect_open[k], $sformatf("array %0d: DLPRE wrong %s", k, phase));
      end
      check(Q === CQ[expect_select], $sformatf("Q %b, expected %b of array %0d %s", Q, CQ[expect_select],
                                               expect_select, phase));
    end
    if (checking) begin
      for (int k = 0; k < 4; k++) begin
        check({RA[k], CA[k]} === expect_address[k],
              $sformatf("array %0d: address %b, expected %b %s", k, {RA[k], CA[k]}, expect_address[k], phase));
        check(DW[k] === expect_data[k],
              $sformatf("array %0d: data %b, expected %b %s", k, DW[k], expect_data[k], phase));
      end
    end
  endtask

  always @(posedge CLK) begin
    #10 check_outputs("early in the high phase");
    #35 check_outputs("late in the high phase");
  end

  always @(negedge CLK) begin
    #10 check_outputs("early in the low phase");
    #35 check_outputs("late in the low phase");
    check_edges();
  end

  // Core outputs
  // Each core's Q takes a new random value 5 ns after every clock edge, so
  // the bank's Q shows which core the read select points at.

  always @(CLK) begin
    #5 CQ = {$random(seed)} & 16'hffff;
  end

  // Clock, 10 MHz, after an unknown start

  initial begin
    CLK = 1'bx;
    #100 CLK = 1'b0;
    forever #50 CLK = !CLK;
  end

  task automatic random_inputs(input bit force_access);
    CEN = force_access ? 1'b0 : (random_below(10) < 3);
    WEN = random_below(2);
    A   = random_below(256);
    D   = random_below(16);
  endtask

  // Stimulus. Inputs change 25 ns into the low phase.

  initial begin
    int reset_cycle, reset_cycles, offset;

    $timeformat(-9, 2, " ns", 0);
    if ($value$plusargs("seed=%d", seed)) $display("seed %0d", seed);

    CQ   = 16'h0000;
    RSTN = 1'bx;
    CEN  = 1'bx;
    WEN  = 1'bx;
    A    = 'x;
    D    = 'x;
    #175;

    // Known inputs, reset released, state still unknown
    RSTN = 1'b1;
    reset_cycle = 2 + random_below(5);
    repeat (reset_cycle) begin
      random_inputs(0);
      #100;
    end

    // Reset lands inside an open access
    random_inputs(1);
    @(posedge CLK);
    offset = 1 + random_below(48);
    #(offset);
    RSTN = 1'b0;
    in_reset = 1;
    @(negedge CLK);
    #25;

    reset_cycles = 2 + random_below(3);
    repeat (reset_cycles) begin
      random_inputs(0);
      #100;
    end

    // Release somewhere in the low phase
    offset = 5 + random_below(40);
    @(negedge CLK);
    #(offset);
    RSTN = 1'b1;
    in_reset = 0;
    checking = 1;
    @(negedge CLK);
    #25;

    repeat (RandomCycles) begin
      random_inputs(0);
      #100;
    end

    check(reads > 50 && writes > 50 && idles > 50 && array_changes > 100,
          $sformatf("stimulus too narrow: %0d reads, %0d writes, %0d idle cycles, %0d array changes",
                    reads, writes, idles, array_changes));
    $display("%0d reads, %0d writes, %0d idle cycles, %0d array changes", reads, writes, idles, array_changes);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "gr_bank_seq test failed");
    $finish;
  end

endmodule
