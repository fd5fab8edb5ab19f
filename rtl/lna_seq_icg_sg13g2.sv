// lna_seq_icg on the SG13G2 kit cell
`timescale 1ns / 1ps

// Synthesis reads this module in place of rtl/lna_seq_icg.sv. The kit's flow
// lists sg13g2_lgcp_1 as a cell not to use, so the latch and the AND would map
// to separate cells; the cell is placed here by hand instead.
module lna_seq_icg (
    input  logic clk,
    input  logic gate,
    output logic gclk
);

  sg13g2_lgcp_1 u_lgcp (
      .CLK (clk),
      .GATE(gate),
      .GCLK(gclk)
  );

endmodule
