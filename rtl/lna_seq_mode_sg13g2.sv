// lna_seq_mode on the SG13G2 kit cell
`timescale 1ns / 1ps

// Synthesis reads this module in place of rtl/lna_seq_mode.sv. The kit has no plain
// flop with both preset and clear, so its scan flop is placed by hand with the scan
// input off.
module lna_seq_mode (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic req,
    output logic q
);

  sg13g2_sdfbbp_1 u_flop (
      .CLK    (clk),
      .D      (req),
      .SCD    (1'b0),
      .SCE    (1'b0),
      .SET_B  (~(rst_n & ~en & req)),
      .RESET_B(rst_n & (en | req)),
      .Q      (q),
      .Q_N    ()
  );

endmodule
