// Reset and cycle test of gr_seq in Icarus
`timescale 1ns / 1ps

module gr_seq_reset_tb;

  localparam int RandomCycles = 300;

  logic CLK, RSTN, CEN, WEN;
  logic [5:0] A;
  logic [3:0] D;
  wire [3:0] RA;
  wire [1:0] CA;
  wire [3:0] DW;
  wire WLE, CSE, RDEN, WE, DLPRE;

  gr_seq dut (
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

  integer seed = 1789;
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
  function automatic bit known(input logic [31:0] value);
    return (^value) !== 1'bx;
  endfunction

  function automatic int random_below(input int limit);
    return ($random(seed) & 32'h7fffffff) % limit;
  endfunction

  // Reference model

  bit checking = 0;
  bit in_reset = 0;
  bit expect_open = 0;
  bit expect_write = 0;
  logic [5:0] expect_address;
  logic [3:0] expect_data;
  int enable_rises = 0;

  always @(posedge CLK) begin
    if (RSTN === 1'b1 && CEN === 1'b0) begin
      expect_open  = 1;
      expect_write = (WEN === 1'b0);
    end else begin
      expect_open = 0;
    end
    if (RSTN === 1'b0 || CEN === 1'b0) expect_address = A;
    if (RSTN === 1'b0 || (CEN === 1'b0 && WEN === 1'b0)) expect_data = D;
  end

  always @(negedge CLK) expect_open = 0;

  // Reset must close the access at once

  always @(negedge RSTN) begin
    expect_open = 0;
    #0.01;
    check(WLE === 1'b0 && CSE === 1'b0 && RDEN === 1'b0 && WE === 1'b0 && DLPRE === 1'b1,
          "enables not cleared at once by RSTN");
  end

  // At most one enable pulse a cycle

  always @(posedge WLE) enable_rises++;

  always @(posedge CLK) begin
    if (checking) check(enable_rises <= 1, $sformatf("WLE rose %0d times in one cycle", enable_rises));
    enable_rises = 0;
  end

  always @(RDEN or WE)
    if (in_reset || checking) check(!(RDEN === 1'b1 && WE === 1'b1), "RDEN and WE both high");

  // No unknown output at any time after reset

  always @(RA or CA or DW or WLE or CSE or RDEN or WE or DLPRE)
    if (checking) check(known({RA, CA, DW, WLE, CSE, RDEN, WE, DLPRE}), "unknown output");

  // Checks a little after each edge and just before the next

  task automatic check_outputs(input string phase);
    if (in_reset || checking) begin
      check(known({WLE, CSE, RDEN, WE, DLPRE}), {"unknown enable ", phase});
      check(WLE === expect_open && CSE === expect_open, {"WLE or CSE wrong ", phase});
      check(RDEN === (expect_open && !expect_write), {"RDEN wrong ", phase});
      check(WE === (expect_open && expect_write), {"WE wrong ", phase});
      check(DLPRE === !expect_open, {"DLPRE wrong ", phase});
    end
    if (checking) begin
      check(known({RA, CA, DW}), {"unknown RA, CA or DW ", phase});
      check({RA, CA} === expect_address, $sformatf("address %b, expected %b %s", {RA, CA},
                                                   expect_address, phase));
      check(DW === expect_data, $sformatf("data %b, expected %b %s", DW, expect_data, phase));
    end
  endtask

  always @(posedge CLK) begin
    #10 check_outputs("early in the high phase");
    #35 check_outputs("late in the high phase");
  end

  always @(negedge CLK) begin
    #10 check_outputs("early in the low phase");
    #35 check_outputs("late in the low phase");
  end

  // Clock, 10 MHz, after an unknown start

  initial begin
    CLK = 1'bx;
    #100 CLK = 1'b0;
    forever #50 CLK = !CLK;
  end

  task automatic random_inputs(input bit force_access);
    CEN = force_access ? 1'b0 : (random_below(10) < 4);
    WEN = random_below(2);
    A   = random_below(64);
    D   = random_below(16);
  endtask

  // Stimulus. Inputs change 25 ns into the low phase.

  initial begin
    int reset_cycle, reset_cycles, offset;

    $timeformat(-9, 2, " ns", 0);
    if ($value$plusargs("seed=%d", seed)) $display("seed %0d", seed);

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

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "gr_seq reset test failed");
    $finish;
  end

endmodule
