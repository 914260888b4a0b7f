// Scoreboard bench of gurnard_ram_model in Icarus
`timescale 1ns / 1ps

module gr_model_tb;

  localparam int PeriodNs = 100;
  localparam int InputNs = 25;
  localparam real ValidNs = 12.0;
  localparam int Words = 64;
  localparam int RandomCycles = 1000;

  logic CLK = 1'b0;
  logic RSTN = 1'b0;
  logic CEN = 1'b1;
  logic WEN = 1'b1;
  logic [5:0] A = '0;
  logic [3:0] D = '0;
  wire [3:0] Q;

  gurnard_ram_model dut (
      .CLK (CLK),
      .RSTN(RSTN),
      .CEN (CEN),
      .WEN (WEN),
      .A   (A),
      .D   (D),
      .Q   (Q)
  );

  integer seed = 2718;
  int checks = 0;
  int failures = 0;
  int high_ns = 40;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %t: %s", $realtime, what);
    end
  endtask

  function automatic int random_below(input int limit);
    return ($random(seed) & 32'h7fffffff) % limit;
  endfunction

  // A bit that the reference leaves open (x) matches anything
  function automatic bit agrees(input logic [3:0] value, input logic [3:0] expected);
    for (int i = 0; i < 4; i++)
      if (expected[i] !== 1'bx && value[i] !== expected[i]) return 0;
    return 1;
  endfunction

  function automatic bit known_where_expected(input logic [3:0] value, input logic [3:0] expected);
    for (int i = 0; i < 4; i++)
      if (expected[i] !== 1'bx && value[i] !== 1'b0 && value[i] !== 1'b1) return 0;
    return 1;
  endfunction

  // Reference memory and the access in progress

  logic [3:0] reference[Words];
  logic [3:0] held = 'x;
  logic [3:0] read_expected;
  logic [5:0] open_address;
  logic [3:0] open_data;
  bit read_open = 0;
  bit write_open = 0;
  bit read_cut = 0;
  bit first_read_done = 0;
  realtime read_rise = 0.0;

  initial for (int i = 0; i < Words; i++) reference[i] = 'x;

  // Q is sampled at the valid time itself, after the model's own update in that time step
  always @(posedge CLK) begin : scoreboard
    bit reading;
    logic [5:0] address;

    if (first_read_done)
      check(agrees(Q, held), $sformatf("Q %b at the rising edge, but %b was read last", Q, held));

    reading = 0;
    if (RSTN === 1'b1 && CEN === 1'b0) begin
      open_address = A;
      if (WEN === 1'b1) begin
        read_open = 1;
        read_cut = 0;
        read_rise = $realtime;
        read_expected = reference[A];
        reading = 1;
      end else begin
        write_open = 1;
        open_data  = D;
      end
    end
    address = A;

    #(ValidNs);
    #0;
    if (reading && !read_cut) begin
      check(known_where_expected(Q, read_expected),
            $sformatf("Q %b unknown at the valid time of a read of word %0d, which holds %b", Q,
                      address, read_expected));
      check(agrees(Q, read_expected),
            $sformatf("word %0d read as %b at the valid time, expected %b", address, Q, read_expected));
      held = read_expected;
      first_read_done = 1;
    end else if (first_read_done) begin
      check(agrees(Q, held), $sformatf("Q %b at the valid time of a cycle without a read, but %b was read last",
                                        Q, held));
    end
  end

  always @(negedge CLK) begin
    if (write_open) reference[open_address] = open_data;
    write_open = 0;
    read_open  = 0;
  end

  always @(negedge RSTN) begin
    if (write_open) begin
      reference[open_address] = 'x;
      $display("note at %t: reset cut the write of word %0d, which may now hold anything", $realtime,
               open_address);
    end
    if (read_open && $realtime - read_rise < ValidNs) read_cut = 1;
    write_open = 0;
    read_open  = 0;
  end

  // Q moves only in the first 12 ns of a read that reset has not cut
  always @(Q)
    if ($realtime > 0) begin
      if (read_open && !read_cut && $realtime - read_rise <= ValidNs)
        check(known_where_expected(Q, read_expected),
              $sformatf("Q went to %b during a read of a word that holds %b", Q, read_expected));
      else
        check(0, $sformatf("Q changed to %b outside the first %0.1f ns of a read", Q, ValidNs));
    end

  // Cycles, entered and left 25 ns into the low phase

  task automatic cycle(input logic enable_n, input logic write_n, input logic [5:0] address,
                       input logic [3:0] data);
    CEN = enable_n;
    WEN = write_n;
    A   = address;
    D   = data;
    #(PeriodNs - high_ns - InputNs) CLK = 1'b1;
    #(high_ns) CLK = 1'b0;
    #(InputNs);
  endtask

  task automatic read(input logic [5:0] address);
    cycle(1'b0, 1'b1, address, 4'(random_below(16)));
  endtask

  task automatic write(input logic [5:0] address, input logic [3:0] data);
    cycle(1'b0, 1'b0, address, data);
  endtask

  task automatic idle();
    cycle(1'b1, 1'(random_below(2)), 6'(random_below(Words)), 4'(random_below(16)));
  endtask

  task automatic read_all();
    for (int i = 0; i < Words; i++) read(6'(i));
  endtask

  // Read checked against a value of its own as well, so that a reference left open cannot hide a miss
  task automatic read_expect(input logic [5:0] address, input logic [3:0] expected, input string what);
    read(address);
    check(Q === expected, $sformatf("%s: word %0d read as %b, expected %b", what, address, Q, expected));
  endtask

  task automatic random_cycles(input int count);
    repeat (count)
      if (random_below(5) == 0) idle();
      else cycle(1'b0, 1'(random_below(2)), 6'(random_below(Words)), 4'(random_below(16)));
  endtask

  task automatic random_inputs();
    CEN = random_below(2);
    WEN = random_below(2);
    A   = random_below(Words);
    D   = random_below(16);
  endtask

  // March C- with the background and its complement in every word

  task automatic march(input logic [3:0] background);
    logic [3:0] zero, one;
    string name;
    zero = background;
    one  = ~background;
    name = $sformatf("March C- on %b", background);
    for (int i = 0; i < Words; i++) write(6'(i), zero);
    for (int i = 0; i < Words; i++) begin
      read_expect(6'(i), zero, name);
      write(6'(i), one);
    end
    for (int i = 0; i < Words; i++) begin
      read_expect(6'(i), one, name);
      write(6'(i), zero);
    end
    for (int i = Words - 1; i >= 0; i--) begin
      read_expect(6'(i), zero, name);
      write(6'(i), one);
    end
    for (int i = Words - 1; i >= 0; i--) begin
      read_expect(6'(i), one, name);
      write(6'(i), zero);
    end
    for (int i = 0; i < Words; i++) read_expect(6'(i), zero, name);
  endtask

  // Cycles with CEN high and WEN low offer the complement of every word

  task automatic deselected_writes();
    for (int i = 0; i < Words; i++) cycle(1'b1, 1'b0, 6'(i), ~reference[i]);
    read_all();
  endtask

  // Accesses while RSTN is low do nothing. RSTN rises in the low phase.

  task automatic hold_reset(input int count);
    repeat (count) cycle(1'b0, 1'(random_below(2)), 6'(random_below(Words)), 4'(random_below(16)));
    #5 RSTN = 1'b1;
  endtask

  task automatic reset_in_write(input logic [5:0] address, input logic [3:0] data, input int offset);
    CEN = 1'b0;
    WEN = 1'b0;
    A   = address;
    D   = data;
    #(PeriodNs - high_ns - InputNs) CLK = 1'b1;
    #(offset) RSTN = 1'b0;
    #(high_ns - offset) CLK = 1'b0;
    #(InputNs);
    hold_reset(3);

    read_all();
    read(address);
    $display("note at %t: the model reads word %0d as %b after reset cut its write %0d ns in", $realtime,
             address, Q, offset);
    write(address, data);
    read_expect(address, data, "word written again after reset");
  endtask

  // The model's latch decides at the valid time only if the read is still open, so a reset
  // before then keeps the old Q and a reset after it keeps the new one
  task automatic reset_in_read(input logic [5:0] address, input int offset, input logic [3:0] old_value);
    logic [3:0] new_value;
    new_value = reference[address];
    CEN = 1'b0;
    WEN = 1'b1;
    A   = address;
    D   = random_below(16);
    #(PeriodNs - high_ns - InputNs) CLK = 1'b1;
    #(offset) RSTN = 1'b0;
    #(high_ns - offset) CLK = 1'b0;
    #(InputNs);
    $display("note at %t: reset %0d ns into a read of word %0d left Q at %b, which was %b before", $realtime,
             offset, address, Q, old_value);
    if (offset < ValidNs)
      check(Q === old_value, $sformatf("reset %0d ns into a read of word %0d: Q %b, the old %b kept expected",
                                    offset, address, Q, old_value));
    else
      check(Q === new_value, $sformatf("reset %0d ns into a read of word %0d: Q %b, the new %b expected",
                                   offset, address, Q, new_value));
    hold_reset(2);
    check(Q === (offset < ValidNs ? old_value : new_value),
          $sformatf("Q %b after a reset %0d ns into a read of word %0d", Q, offset, address));
  endtask

  task automatic resets_in_reads();
    write(6'd10, 4'b0110);
    write(6'd53, 4'b1001);
    read_expect(6'd10, 4'b0110, "before a reset in a read");
    reset_in_read(6'd53, 5, 4'b0110);
    read_expect(6'd53, 4'b1001, "after a reset in a read");
    reset_in_read(6'd10, 30, 4'b1001);
    read_expect(6'd53, 4'b1001, "after a reset in a read");
  endtask

  // Clock stopped low with the inputs moving, then stopped high in a read and in a write

  task automatic stop_low(input int ns);
    repeat (ns / 50) begin
      #50;
      random_inputs();
    end
  endtask

  task automatic stop_high(input logic write_n, input logic [5:0] address, input logic [3:0] data,
                           input int ns);
    CEN = 1'b0;
    WEN = write_n;
    A   = address;
    D   = data;
    #(PeriodNs - high_ns - InputNs) CLK = 1'b1;
    #(ns / 2) random_inputs();
    #(ns - ns / 2) CLK = 1'b0;
    #(InputNs);
  endtask

  task automatic clock_stops();
    write(6'd21, 4'b1010);
    stop_low(5000);
    read_expect(6'd21, 4'b1010, "first read after the clock stopped low");
    read_all();

    write(6'd22, 4'b0101);
    stop_low(1000);
    RSTN = 1'b0;
    stop_low(1000);
    RSTN = 1'b1;
    stop_low(500);
    read_expect(6'd22, 4'b0101, "first read after a reset with the clock stopped low");
    read_all();

    write(6'd40, 4'b1100);
    stop_high(1'b1, 6'd40, 4'b0000, 3000);
    check(Q === 4'b1100, $sformatf("Q %b after a read with the clock stopped high, expected 1100", Q));
    stop_high(1'b0, 6'd41, 4'b0011, 3000);
    read_expect(6'd41, 4'b0011, "first read after a write with the clock stopped high");
    read_expect(6'd40, 4'b1100, "second read after a write with the clock stopped high");
    read_all();
  endtask

  // Stimulus, 10 MHz, first with a 40 % and then with a 60 % high phase

  initial begin
    $timeformat(-9, 3, " ns", 0);
    if ($value$plusargs("seed=%d", seed)) $display("seed %0d", seed);

    #(InputNs);
    hold_reset(2);

    high_ns = 40;
    march(4'b0000);
    random_cycles(RandomCycles);
    deselected_writes();
    reset_in_write(6'd5, 4'b1111, 1);
    reset_in_write(6'd62, 4'b0110, 8);
    resets_in_reads();
    clock_stops();
    random_cycles(RandomCycles);

    high_ns = 60;
    march(4'b0101);
    random_cycles(RandomCycles);
    deselected_writes();
    reset_in_write(6'd33, 4'b1001, 45);
    resets_in_reads();
    clock_stops();
    random_cycles(RandomCycles);
    read_all();

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
