`timescale 1ns / 1ps

// scalar ports in a fixed order for d_cosim
module lyssram_ctrl_cosim (
    input  logic CLK, RST_N, CS, WE,
    input  logic A0, A1, A2, A3,
    input  logic D0, D1, D2, D3, D4, D5, D6, D7, D8, D9, D10, D11, D12, D13, D14, D15,
    output logic AQ0, AQ1, AQ2, AQ3,
    output logic DQ0, DQ1, DQ2, DQ3, DQ4, DQ5, DQ6, DQ7, DQ8, DQ9, DQ10, DQ11, DQ12, DQ13, DQ14, DQ15,
    output logic PCH_N, WLEN, SENSE, WREN
);

  lyssram_ctrl controller (
      .CLK(CLK), .RST_N(RST_N), .CS(CS), .WE(WE),
      .A({A3, A2, A1, A0}),
      .D({D15, D14, D13, D12, D11, D10, D9, D8, D7, D6, D5, D4, D3, D2, D1, D0}),
      .AQ({AQ3, AQ2, AQ1, AQ0}),
      .DQ({DQ15, DQ14, DQ13, DQ12, DQ11, DQ10, DQ9, DQ8, DQ7, DQ6, DQ5, DQ4, DQ3, DQ2, DQ1, DQ0}),
      .PCH_N(PCH_N), .WLEN(WLEN), .SENSE(SENSE), .WREN(WREN)
  );

endmodule
