`timescale 1ns / 1ps

module lyssram_ctrl (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CS,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [3:0]  AQ,
    output logic [15:0] DQ,
    output logic        PCH_N,
    output logic        WLEN,
    output logic        SENSE,
    output logic        WREN
);

  // reset release: asserted at once, released on a clock edge
  logic release_first, ready, ready_q;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      release_first <= 1'b0;
      ready <= 1'b0;
    end else begin
      release_first <= 1'b1;
      ready <= release_first;
    end
  end

  always_ff @(posedge CLK) ready_q <= ready;

  // address and data, cleared only on a rising edge so an open row never moves
  // The clear waits until ready has been low for a whole cycle. A reset falling
  // just ahead of an edge reaches the clock gates later than it would reach a
  // clear taken from RST_N, and the enables would then fire on word 0.
  always_ff @(posedge CLK) begin
    if (!ready && !ready_q) begin
      AQ <= '0;
      DQ <= '0;
    end else if (CS) begin
      AQ <= A;
      if (WE) DQ <= D;
    end
  end

  // core enables: the gate's own latch registers CS and WE, so each pulse
  // falls in the same cycle as the address it goes with
  logic access, read, write;

  assign access = CS & ready;
  assign read = CS & ~WE & ready;
  assign write = CS & WE & ready;

  sg13g2_lgcp_1 precharge_gate (.GCLK(PCH_N), .CLK(CLK), .GATE(access));
  sg13g2_lgcp_1 word_line_gate (.GCLK(WLEN), .CLK(CLK), .GATE(access));
  sg13g2_lgcp_1 sense_gate (.GCLK(SENSE), .CLK(CLK), .GATE(read));
  sg13g2_lgcp_1 write_gate (.GCLK(WREN), .CLK(CLK), .GATE(write));

endmodule
