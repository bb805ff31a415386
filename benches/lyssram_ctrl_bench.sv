`timescale 1ns / 1ps

module lyssram_ctrl_bench;

  localparam int RANDOM_CYCLES = 4000;
  localparam int POINTS_PER_CYCLE = 8;
  localparam int OUTPUTS = 6;

  typedef enum int {IN_HIGH_PHASE, IN_LOW_PHASE} change_point_t;
  typedef enum int {NO_PULSE, PULSE_HIGH_PHASE, PULSE_LOW_PHASE} pulse_t;

  logic CLK = 1'b0;
  logic RST_N;
  logic CS = 1'b0;
  logic WE = 1'b0;
  logic [3:0] A = '0;
  logic [15:0] D = '0;
  wire [3:0] AQ;
  wire [15:0] DQ;
  wire PCH_N, WLEN, SENSE, WREN;

  lyssram_ctrl controller (
      .CLK(CLK), .RST_N(RST_N), .CS(CS), .WE(WE), .A(A), .D(D),
      .AQ(AQ), .DQ(DQ), .PCH_N(PCH_N), .WLEN(WLEN), .SENSE(SENSE), .WREN(WREN)
  );

  lyssram_ctrl_model model ();

  int failures = 0;
  int checks = 0;
  int planned = 0;
  int cycles = 0;
  int resets_in_access = 0;
  int seed = 32'h1d5a_0c37;
  realtime rise_time = -1.0;
  realtime edge_time = 0.0;

  function automatic int unsigned draw(input int unsigned range);
    return $unsigned($random(seed)) % range;
  endfunction

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("FAIL at %0.1f ns, cycle %0d: %s", $realtime, cycles, what);
  endtask

  // outputs against the model
  task automatic check(input string where);
    checks += OUTPUTS;
    if (AQ !== model.address)
      fail($sformatf("%s: AQ %h, model %h", where, AQ, model.address));
    if (DQ !== model.data)
      fail($sformatf("%s: DQ %h, model %h", where, DQ, model.data));
    if (PCH_N !== model.expect_pch_n())
      fail($sformatf("%s: PCH_N %b, model %b", where, PCH_N, model.expect_pch_n()));
    if (WLEN !== model.expect_wlen())
      fail($sformatf("%s: WLEN %b, model %b", where, WLEN, model.expect_wlen()));
    if (SENSE !== model.expect_sense())
      fail($sformatf("%s: SENSE %b, model %b", where, SENSE, model.expect_sense()));
    if (WREN !== model.expect_wren())
      fail($sformatf("%s: WREN %b, model %b", where, WREN, model.expect_wren()));
  endtask

  // open row and write data held
  // The core closes a word line after WLEN falls, so the address and data may
  // move only on a rising edge, never while WLEN is high nor at the falling edge.
  always @(AQ)
    if ($realtime != rise_time)
      fail($sformatf("AQ moved to %h away from a rising edge, WLEN %b", AQ, WLEN));

  always @(DQ)
    if ($realtime != rise_time)
      fail($sformatf("DQ moved to %h away from a rising edge, WREN %b", DQ, WREN));

  // enables move only on clock edges
  always @(PCH_N or WLEN or SENSE or WREN)
    if ($realtime != edge_time)
      fail($sformatf("enables moved between clock edges: PCH_N %b WLEN %b SENSE %b WREN %b",
                     PCH_N, WLEN, SENSE, WREN));

  task automatic set_reset(input bit value);
    if (RST_N !== value) begin
      if (!value && WLEN === 1'b1) resets_in_access++;
      RST_N = value;
      model.reset_change(value);
    end
  endtask

  task automatic apply(input bit reset_n, input bit select, input bit write_enable,
                       input bit [3:0] address, input bit [15:0] data);
    CS = select;
    WE = write_enable;
    A = address;
    D = data;
    set_reset(reset_n);
  endtask

  task automatic pulse_reset;
    bit level;

    level = RST_N;
    #0.5;
    set_reset(1'b0);
    #0.5 check("reset pulse");
    set_reset(level);
  endtask

  // one clock cycle; the arguments are the inputs for the next rising edge
  task automatic cycle(input bit reset_n, input bit select, input bit write_enable,
                       input bit [3:0] address, input bit [15:0] data,
                       input change_point_t change_point = IN_HIGH_PHASE,
                       input pulse_t pulse = NO_PULSE);
    cycles++;
    planned += POINTS_PER_CYCLE * OUTPUTS;

    model.rise(RST_N, CS, WE, A, D);
    rise_time = $realtime;
    edge_time = $realtime;
    CLK = 1'b1;
    #0.1 check("after rising edge");

    if (pulse == PULSE_HIGH_PHASE) begin
      planned += OUTPUTS;
      pulse_reset();
      #1.3 check("high phase");
    end else begin
      #2.3 check("high phase");
    end
    #0.1;
    if (change_point == IN_HIGH_PHASE) apply(reset_n, select, write_enable, address, data);
    #0.1 check("after change in high phase");
    #2.3 check("before falling edge");

    #0.1;
    model.fall();
    edge_time = $realtime;
    CLK = 1'b0;
    #0.1 check("after falling edge");

    if (pulse == PULSE_LOW_PHASE) begin
      planned += OUTPUTS;
      pulse_reset();
      #1.3 check("low phase");
    end else begin
      #2.3 check("low phase");
    end
    #0.1;
    if (change_point == IN_LOW_PHASE) apply(reset_n, select, write_enable, address, data);
    #0.1 check("after change in low phase");
    #2.3 check("before rising edge");
    #0.1;
  endtask

  task automatic idle(input int count, input bit reset_n = 1'b1);
    repeat (count) cycle(reset_n, 1'b0, 1'b0, 4'(draw(16)), 16'(draw(65536)));
  endtask

  task automatic write(input bit [3:0] address, input bit [15:0] data,
                       input change_point_t change_point = IN_HIGH_PHASE);
    cycle(1'b1, 1'b1, 1'b1, address, data, change_point);
  endtask

  task automatic read(input bit [3:0] address, input change_point_t change_point = IN_HIGH_PHASE);
    cycle(1'b1, 1'b1, 1'b0, address, 16'(draw(65536)), change_point);
  endtask

  // random traffic with rare resets at random points
  task automatic random_cycles(input int count);
    bit reset_n;
    change_point_t change_point;
    pulse_t pulse;
    int unsigned chance;

    reset_n = 1'b1;
    repeat (count) begin
      if (reset_n) reset_n = draw(64) != 0;
      else reset_n = draw(3) == 0;
      change_point = draw(4) == 0 ? IN_LOW_PHASE : IN_HIGH_PHASE;
      chance = draw(100);
      pulse = chance == 0 ? PULSE_HIGH_PHASE : chance == 1 ? PULSE_LOW_PHASE : NO_PULSE;
      cycle(reset_n, draw(4) != 0, draw(2), 4'(draw(16)),
            16'(draw(65536)), change_point, pulse);
    end
  endtask

  bit [15:0] words[16];

  initial begin
    // power-up in reset, requests held on
    // RST_N settles low after time zero, so the controller sees it fall
    CS = 1'b1;
    WE = 1'b1;
    A = 4'd5;
    D = 16'hFFFF;
    #0.5;
    RST_N = 1'b0;
    model.power_up();
    #4.5;
    repeat (3) cycle(1'b0, 1'b1, 1'b1, 4'd5, 16'hFFFF);

    // release under a held request, which waits for the third edge
    cycle(1'b1, 1'b1, 1'b1, 4'd5, 16'hFFFF, IN_LOW_PHASE);
    repeat (3) cycle(1'b1, 1'b1, 1'b1, 4'd5, 16'hFFFF);
    idle(2);

    // back-to-back writes then reads
    foreach (words[i]) words[i] = 16'(draw(65536));
    for (int i = 0; i < 16; i++) write(4'(i), words[i]);
    for (int i = 0; i < 16; i++) read(4'(15 - i));
    idle(1);

    // alternating writes and reads, inputs changed in either phase
    for (int i = 0; i < 16; i++) begin
      write(4'(i), ~words[i], change_point_t'(i % 2 ? IN_LOW_PHASE : IN_HIGH_PHASE));
      read(4'(i), change_point_t'(i % 3 ? IN_HIGH_PHASE : IN_LOW_PHASE));
    end

    // deselected cycles with the address and data moving
    idle(8);
    write(4'd3, 16'h1234);
    idle(4);
    read(4'd3);
    idle(4);

    // reset during a write, with the request held through it
    write(4'd9, 16'hA5A5);
    cycle(1'b0, 1'b1, 1'b1, 4'd2, 16'h5A5A);
    cycle(1'b0, 1'b1, 1'b1, 4'd2, 16'h5A5A);
    cycle(1'b1, 1'b1, 1'b1, 4'd2, 16'h5A5A);
    repeat (3) cycle(1'b1, 1'b1, 1'b0, 4'd2, 16'h0F0F);

    // reset during a read, released in the low phase
    read(4'd7);
    cycle(1'b0, 1'b1, 1'b0, 4'd7, 16'h0000);
    cycle(1'b1, 1'b1, 1'b0, 4'd7, 16'h0000, IN_LOW_PHASE);
    repeat (3) read(4'd7);

    // reset asserted in the low phase ahead of a write
    write(4'd12, 16'hC3C3);
    cycle(1'b0, 1'b1, 1'b1, 4'd12, 16'h3C3C, IN_LOW_PHASE);
    cycle(1'b1, 1'b0, 1'b0, 4'd12, 16'h3C3C);
    idle(2);

    // short reset pulses inside one phase, in an access and between accesses
    write(4'd1, 16'h8001);
    cycle(1'b1, 1'b1, 1'b0, 4'd1, 16'h0000, IN_HIGH_PHASE, PULSE_HIGH_PHASE);
    repeat (2) cycle(1'b1, 1'b1, 1'b0, 4'd1, 16'h0000, IN_HIGH_PHASE, PULSE_LOW_PHASE);
    repeat (3) read(4'd1);

    random_cycles(RANDOM_CYCLES);
    idle(2);

    // an empty or short run counts against the bench
    if (checks == 0 || checks != planned) begin
      $display("FAIL: %0d checks ran of %0d planned", checks, planned);
      failures++;
    end
    if (resets_in_access == 0) begin
      $display("FAIL: no reset fell in an access");
      failures++;
    end
    $display("cycles = %0d", cycles);
    $display("resets_in_access = %0d", resets_in_access);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
