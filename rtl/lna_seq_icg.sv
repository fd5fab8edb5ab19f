// lna_seq_icg: latch-based clock gate of the wake sequencer.
//
// The enable is caught by a latch that is transparent while clk is low, so
// gclk only ever carries whole clk high phases: a change of the enable while
// clk is high waits for the next low phase. This is the function of the kit's
// sg13g2_lgcp_1 (CLK, GATE -> GCLK); the module is kept as a block of its own
// so that the gate netlist places that cell here.
`timescale 1ns / 1ps

(* keep_hierarchy *)
module lna_seq_icg (
    input  logic clk,   // free-running clock, straight from the pin (no buffer ahead, R12)
    input  logic gate,  // clock enable, settles while clk is high
    output logic gclk   // gated clock
);

  logic gate_l;  // enable held through the clk high phase

  always_latch begin
    if (!clk) gate_l = gate;
  end

  assign gclk = clk & gate_l;

endmodule
