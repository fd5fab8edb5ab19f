// lna_seq_mode: mode flop of the wake sequencer
`timescale 1ns / 1ps

// Kept as a module of its own so that the gate netlist places the kit's flop with
// preset and clear (sg13g2_sdfbbp_1) here. While en is low the flop is preset or
// cleared from req, so q follows req in sleep with no clock edge and holds it once
// en rises; while en is high it takes req at each clk edge. Reset clears it. A
// preset and a clear both asserted for an instant give q high, as the kit's cell
// does.
(* keep_hierarchy *)
module lna_seq_mode (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic req,
    output logic q
);

  logic set_n, clear_n;

  // Derive both controls in one process, so that the flop wakes on their settled
  // pair. From two assigns it could run between them, see both asserted as req
  // falls, and keep q high.
  always_comb begin
    set_n = ~(rst_n & ~en & req);
    clear_n = rst_n & (en | req);
  end

  always_ff @(posedge clk or negedge set_n or negedge clear_n) begin
    if (!set_n) q <= 1'b1;
    else if (!clear_n) q <= 1'b0;
    else q <= req;
  end

endmodule
