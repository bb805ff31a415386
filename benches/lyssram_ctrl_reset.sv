`timescale 1ns / 1ps

module lyssram_ctrl_reset_probe (
    input logic CLK, RST_N, CS, WE,
    input logic [3:0] A,
    input logic [15:0] D,
    output logic [23:0] outputs
);

  wire [3:0] AQ;
  wire [15:0] DQ;
  wire PCH_N, WLEN, SENSE, WREN;

  lyssram_ctrl controller (
      .CLK(CLK), .RST_N(RST_N), .CS(CS), .WE(WE), .A(A), .D(D),
      .AQ(AQ), .DQ(DQ), .PCH_N(PCH_N), .WLEN(WLEN), .SENSE(SENSE), .WREN(WREN)
  );

  assign outputs = {AQ, DQ, PCH_N, WLEN, SENSE, WREN};

endmodule

module lyssram_ctrl_reset;

  localparam realtime PERIOD = 10.0;
  localparam int HELD_CYCLES = 6;
  localparam int PLANNED_SAMPLES = 3 + 4 * HELD_CYCLES + 4 + 4 * HELD_CYCLES;

  int unknowns = 0;
  int samples = 0;

  task automatic sample(input string name, input logic [23:0] outputs);
    samples++;
    for (int bit_index = 0; bit_index < 24; bit_index++)
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) begin
        unknowns++;
        if (unknowns <= 20)
          $display("UNKNOWN at %0.1f ns, %s: output bit %0d is %b", $realtime, name, bit_index,
                   outputs[bit_index]);
      end
  endtask

  // clock stopped low from power-up, inputs unknown
  logic stopped_clk = 1'b0;
  logic stopped_rst_n;
  wire [23:0] stopped_outputs;

  lyssram_ctrl_reset_probe stopped (
      .CLK(stopped_clk), .RST_N(stopped_rst_n), .CS(1'bx), .WE(1'bx), .A(4'bx), .D(16'bx),
      .outputs(stopped_outputs)
  );

  initial begin
    #0.5 stopped_rst_n = 1'b0;
    #0.5 sample("clock stopped", stopped_outputs);
    #9.0 sample("clock stopped", stopped_outputs);
    #90.0 sample("clock stopped", stopped_outputs);
  end

  // clock running from power-up, inputs unknown until release
  logic running_clk = 1'b0;
  logic running_rst_n;
  logic running_cs, running_we;
  logic [3:0] running_a;
  logic [15:0] running_d;
  wire [23:0] running_outputs;

  lyssram_ctrl_reset_probe running (
      .CLK(running_clk), .RST_N(running_rst_n), .CS(running_cs), .WE(running_we),
      .A(running_a), .D(running_d), .outputs(running_outputs)
  );

  initial #0.5 running_rst_n = 1'b0;
  initial forever #(PERIOD / 2) running_clk = ~running_clk;

  initial begin
    // from the first rising edge on, just after and just before each edge
    #5.1;
    repeat (2 * HELD_CYCLES) begin
      sample("clock running, reset held", running_outputs);
      #4.8 sample("clock running, reset held", running_outputs);
      #0.2;
    end

    // release with a write and a read
    #2.4;
    running_cs = 1'b1;
    running_we = 1'b1;
    running_a = 4'd6;
    running_d = 16'h6666;
    running_rst_n = 1'b1;
    repeat (4) @(posedge running_clk);
    #2.5 running_we = 1'b0;
    repeat (2) begin
      #2.5 sample("clock running, after release", running_outputs);
      #5.0 sample("clock running, after release", running_outputs);
      #2.5;
    end
  end

  // reset in the middle of a write, inputs unknown while it is held
  logic midway_clk = 1'b0;
  logic midway_rst_n;
  logic midway_cs = 1'b0;
  logic midway_we = 1'b0;
  logic [3:0] midway_a = '0;
  logic [15:0] midway_d = '0;
  wire [23:0] midway_outputs;

  lyssram_ctrl_reset_probe midway (
      .CLK(midway_clk), .RST_N(midway_rst_n), .CS(midway_cs), .WE(midway_we),
      .A(midway_a), .D(midway_d), .outputs(midway_outputs)
  );

  initial #0.5 midway_rst_n = 1'b0;
  initial forever #(PERIOD / 2) midway_clk = ~midway_clk;

  initial begin
    #12.5 midway_rst_n = 1'b1;
    repeat (3) @(posedge midway_clk);
    #2.5;
    midway_cs = 1'b1;
    midway_we = 1'b1;
    midway_a = 4'd11;
    midway_d = 16'hBEEF;

    // the write's high phase, reset falls in it
    @(posedge midway_clk);
    #2.5;
    midway_rst_n = 1'b0;
    midway_cs = 1'bx;
    midway_we = 1'bx;
    midway_a = 4'bx;
    midway_d = 16'bx;
    repeat (2 * HELD_CYCLES) begin
      #0.1 sample("reset during a write", midway_outputs);
      #4.8 sample("reset during a write", midway_outputs);
      #0.1;
    end
  end

  initial begin
    #200;
    // a short run counts against the test
    if (samples == 0 || samples != PLANNED_SAMPLES) begin
      $display("UNKNOWN: %0d samples taken of %0d planned", samples, PLANNED_SAMPLES);
      unknowns++;
    end
    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
