// lna_seq_icg: latch-based clock gate of the wake sequencer
`timescale 1ns / 1ps

// Kept as a module of its own so that the gate netlist places the kit's clock gate
// (sg13g2_lgcp_1, same function) here. The latch is transparent while clk is low,
// so gclk only carries whole clk high phases.
(* keep_hierarchy *)
module lna_seq_icg (
    input  logic clk,   // free-running clock, straight from the pin: a buffer ahead would leak in sleep
    input  logic gate,  // clock enable, settles while clk is high
    output logic gclk   // gated clock
);

  logic gate_l;  // enable held through the clk high phase

  always_latch begin
    if (!clk) gate_l = gate;
  end

  assign gclk = clk & gate_l;

endmodule
