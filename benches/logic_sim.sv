`timescale 1ns / 1ps

module logic_sim;

  localparam real Period = 31.25;      // 32 MHz CLK
  localparam int Seed = 20261223;
  localparam int RandomCycles = 4000;
  localparam int BiasEdges = 2;        // two-flop synchroniser
  localparam int CasEdges = BiasEdges + 16;
  localparam int ReadyEdges = CasEdges + 32;
  localparam int MaxReports = 20;
  localparam int Steps = 8;
  localparam int Phases = 3;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic en = 1'bx;
  logic lin_en = 1'bx;
  wire bias_en, cas_en, aux_en, ready;

  int checks = 0;
  int failures = 0;
  int unknown_bits = 0;
  bit checking = 0;
  bit reset_window = 0;
  integer random_state = Seed;
  int step_edges [Steps] = '{1, BiasEdges, 10, CasEdges - 1, CasEdges, 30, ReadyEdges - 1, ReadyEdges + 2};
  real dip_phases [Phases] = '{3.0, 10.0, 18.0};   // CLK high, across its fall, CLK low

  wralin_seq dut (
    .clk(clk),
    .rst_n(rst_n),
    .en(en),
    .lin_en(lin_en),
    .bias_en(bias_en),
    .cas_en(cas_en),
    .aux_en(aux_en),
    .ready(ready)
  );

  always #(Period / 2) clk = ~clk;

  // REFERENCE MODEL
  // Counts the CLK rising edges seen with EN and RST_N both high since either was last low.
  // The enables follow from that count, and AUX_EN also from LIN_EN as sampled at the last edge.
  int edges = 0;
  logic lin_sampled = 1'b0;

  always @(posedge clk) begin
    if (en === 1'b1 && rst_n === 1'b1) begin
      edges = edges + 1;
      lin_sampled = lin_en;
    end
  end

  always @(en or rst_n) begin
    if (en !== 1'b1 || rst_n !== 1'b1) edges = 0;
  end

  function automatic logic [3:0] expected();
    logic bias;
    bias = (en === 1'b1 && rst_n === 1'b1 && edges >= BiasEdges);
    return {bias,
            bias && edges >= CasEdges,
            bias && lin_sampled === 1'b1,
            bias && edges >= ReadyEdges};
  endfunction

  // CHECKS
  task automatic check(input string where);
    logic [3:0] got, want;
    string names [4] = '{"ready", "aux_en", "cas_en", "bias_en"};
    got = {bias_en, cas_en, aux_en, ready};
    want = expected();
    for (int bit_index = 0; bit_index < 4; bit_index++) begin
      checks++;
      if (reset_window && got[bit_index] !== 1'b0 && got[bit_index] !== 1'b1) unknown_bits++;
      if (got[bit_index] !== want[bit_index]) begin
        failures++;
        if (failures <= MaxReports)
          $display("MISMATCH at %0.3f ns (%s, %0d edges): %s is %b, reference %b",
                   $realtime, where, edges, names[bit_index], got[bit_index], want[bit_index]);
      end
    end
  endtask

  // Every cycle is checked 1 ns before its rising edge. Stimulus moves only from 2 ns to 28 ns
  // after a rising edge, because a change on an edge is a race in a zero-delay simulation.
  initial forever begin
    @(posedge clk);
    #(Period - 1.0);
    if (checking) check("cycle");
  end

  // STIMULUS HELPERS
  task automatic after_edges(input int count, input real offset);
    @(posedge clk);
    #(offset);
    while (edges < count) begin
      @(posedge clk);
      #(offset);
    end
  endtask

  task automatic cycles(input int count, input real offset);
    repeat (count) @(posedge clk);
    #(offset);
  endtask

  task automatic dip_en(input real width);
    en = 1'b0;
    #(width / 2);
    check("EN dip");
    #(width / 2);
    en = 1'b1;
  endtask

  task automatic pulse_rst(input real width);
    rst_n = 1'b0;
    #(width / 2);
    check("RST_N pulse");
    #(width / 2);
    rst_n = 1'b1;
  endtask

  task automatic restart(input real offset);
    en = 1'b0;
    cycles(2, offset);
    en = 1'b1;
  endtask

  task automatic hold_rst(input int count, input real offset);
    rst_n = 1'b0;
    #1 check("RST_N held");
    cycles(count, offset);
    rst_n = 1'b1;
  endtask

  function automatic int pick(input int low, input int high);
    int span;
    span = high - low + 1;
    return low + (($random(random_state) % span) + span) % span;
  endfunction

  // RANDOM TRAFFIC
  // One event at most in each cycle, at a random offset. A dip or pulse ends before 28 ns, a long
  // EN or RST_N low is held for 1 to 8 cycles, and events are rare enough that most sequences
  // reach READY.
  task automatic random_traffic(input int count);
    int en_low_cycles = 0;
    int rst_low_cycles = 0;
    int roll, offset_ps;
    real width;
    repeat (count) begin
      @(posedge clk);
      offset_ps = pick(2000, 20000);
      #(offset_ps / 1000.0);
      if (en_low_cycles > 0) begin
        en_low_cycles--;
        if (en_low_cycles == 0) en = 1'b1;
        else if (pick(0, 3) == 0) lin_en = ~lin_en;
      end else if (rst_low_cycles > 0) begin
        rst_low_cycles--;
        if (rst_low_cycles == 0) rst_n = 1'b1;
      end else begin
        roll = pick(0, 999);
        width = pick(500, 28000 - offset_ps) / 1000.0;
        if (roll < 15) dip_en(width);
        else if (roll < 22) begin
          en = 1'b0;
          en_low_cycles = pick(1, 8);
        end else if (roll < 27) pulse_rst(width);
        else if (roll < 30) begin
          rst_n = 1'b0;
          rst_low_cycles = pick(1, 8);
        end else if (roll < 50) lin_en = ~lin_en;
      end
    end
    en = 1'b1;
    rst_n = 1'b1;
  endtask

  // SEQUENCE
  initial begin
    // Reset from power-up
    // Inputs and state start unknown, RST_N falls between edges with EN and LIN_EN high,
    // and every output bit is watched for X or Z until the sequence after it reaches READY.
    cycles(2, 5.0);
    rst_n = 1'b0;
    checking = 1;
    reset_window = 1;
    #1 check("reset from power-up");
    #4 en = 1'b1;
    lin_en = 1'b1;
    cycles(3, 12.0);
    rst_n = 1'b1;
    after_edges(ReadyEdges + 2, 10.0);
    reset_window = 0;

    // DR-9 dips of 10 ns while READY is high
    for (int index = 0; index < Phases; index++) begin
      after_edges(ReadyEdges + 2, dip_phases[index]);
      dip_en(10.0);
    end
    after_edges(ReadyEdges + 2, 10.0);

    // DR-9 dips in each step
    restart(16.0);
    for (int index = 0; index < Steps - 1; index++) begin
      after_edges(step_edges[index], 8.0);
      dip_en(10.0);
    end
    after_edges(ReadyEdges + 2, 10.0);

    // LIN_EN while READY is high
    lin_en = 1'b0;
    cycles(3, 20.0);
    lin_en = 1'b1;
    cycles(1, 27.0);
    lin_en = 1'b0;
    cycles(5, 10.0);
    dip_en(10.0);
    after_edges(ReadyEdges + 3, 6.0);
    lin_en = 1'b1;
    cycles(4, 6.0);

    // LIN_EN while EN is low
    en = 1'b0;
    cycles(2, 14.0);
    lin_en = 1'b0;
    cycles(2, 14.0);
    lin_en = 1'b1;
    cycles(2, 4.0);
    en = 1'b1;
    after_edges(ReadyEdges + 2, 10.0);

    // RST_N in each step, for 10 ns between edges and held across three edges
    restart(24.0);
    for (int index = 0; index < Steps; index++) begin
      after_edges(step_edges[index], 12.0);
      pulse_rst(10.0);
      after_edges(step_edges[index], 20.0);
      hold_rst(3, 6.0);
    end
    after_edges(ReadyEdges + 2, 10.0);

    random_traffic(RandomCycles);
    after_edges(ReadyEdges + 2, 10.0);
    cycles(2, 0.0);

    $display("seed = %0d", Seed);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_bits = %0d", unknown_bits);
    $display("logic_sim finished");
    $finish;
  end

endmodule
