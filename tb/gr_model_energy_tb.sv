// The energy deck's sequence on the model, with the energy of each named access
`timescale 1ns / 1ps

module gr_model_energy_tb;

  localparam real PeriodNs = 100.0;

  logic CLK = 0, RSTN, CEN = 1, WEN = 1;
  logic [5:0] A = 0;
  logic [3:0] D = 0;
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

  // Cycles of bench/energy.sp, the first a reset
  logic       cens[7] = '{1, 0, 0, 0, 0, 0, 0};
  logic       wens[7] = '{1, 1, 0, 1, 0, 0, 1};
  logic [5:0] addresses[7] = '{0, 63, 42, 21, 42, 63, 0};
  logic [3:0] data[7] = '{0, 0, 0, 0, 15, 0, 0};

  // Named accesses of bench/energy.cycles, by the index of their cycle
  function automatic string label_of(input int index);
    case (index)
      3: return "read0_after1";
      4: return "write1_over0";
      5: return "write0_over1";
      6: return "read1_after0";
      default: return "";
    endcase
  endfunction

  // The clock rises at each whole period, as the deck's pulse source does
  initial begin
    #(PeriodNs / 2);
    forever #(PeriodNs / 2) CLK = !CLK;
  end

  // Pins change at the falling edge before their cycle, as in the deck
  initial begin
    for (int index = 0; index < 7; index++) begin
      #((index == 0 ? 0.0 : (index + 0.5) * PeriodNs - $realtime));
      CEN = cens[index];
      WEN = wens[index];
      A   = addresses[index];
      D   = data[index];
    end
  end

  // Reset from the start, with an edge so the sequencer's flops clear
  initial begin
    RSTN = 1'bx;
    #0.001 RSTN = 0;
    #(1.5 * PeriodNs - 0.001) RSTN = 1;
  end

  // Words of the deck's starting state, every other word 0
  initial begin
    for (int word = 0; word < 64; word++) dut.memory[word] = 4'b0000;
    dut.memory[63] = 4'b1111;
    dut.memory[21] = 4'b0000;
    dut.memory[42] = 4'b1111;
    dut.memory[0]  = 4'b1111;
  end

  real worst = 0.0;
  real start_j, access_pj;
  real access_ns, standby_ua;


  initial begin
    access_ns = dut.access_ns;
    for (int index = 1; index < 7; index++) begin
      // Just ahead of the edge, so the access's own charge falls inside
      #((index + 1) * PeriodNs - 0.001 - $realtime);
      start_j = dut.energy.energy_now();
      #(PeriodNs);
      if (label_of(index) != "") begin
        access_pj = 1e12 * (dut.energy.energy_now() - start_j);
        $display("e_%s_pj = %.4f", label_of(index), access_pj);
        if (access_pj > worst) worst = access_pj;
      end
      #0;
    end
    standby_ua = 1e6 * dut.energy.i_leak;
    $display("e_max_pj = %.4f", worst);
    $display("access_ns = %.4f", access_ns);
    $display("standby_ua = %.4g", standby_ua);
    $finish;
  end

endmodule
