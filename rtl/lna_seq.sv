// lna_seq: wake sequencer of the tabwakelna LNA (R4, R6, R12).
//
// en comes from the radio controller, launched from a rising clk edge (32 MHz,
// 31.25 ns) within 5 ns. Counting the rising clk edges after en rose:
//   on  = en                               bias and cascode on at once
//   pre = en, until the 2nd edge           precharge: filters bypassed for
//                                          62.5 ns less the launch delay, >= 57.5 ns
//   rdy = en, from the 4th edge on         two more cycles to settle
// en low drops all three at once; the count goes back to zero at the next edge.
//
// The count is a thermometer code: bit i is set from the (i+1)th edge on. Each
// output is en and one flop, so pre and rdy cannot glitch when the count steps
// (a binary count's decode can), and the logic is a few gates.
// The counter's clock is gated for the power-down current. The gate is enabled
// by en | busy (busy: count not zero), so the clearing edge after en falls
// always arrives and a second wake, even after a sleep of one cycle, starts
// from zero and gets its full precharge (R4). The window is fixed: there is no
// setting of its length (R6).
`timescale 1ns / 1ps

module lna_seq (
    input  logic clk,    // 32 MHz, goes to the clock gate only
    input  logic rst_n,  // asynchronous reset, active low: count to zero
    input  logic en,     // wake request
    output logic on,     // LNA on
    output logic pre,    // precharge (filter bypass)
    output logic rdy     // LNA settled
);

  logic [3:0] cnt_q;  // thermometer count of rising clk edges since en rose
  logic       busy;   // count not yet cleared
  logic       gclk;   // counter clock, running only while en | busy

  assign busy = cnt_q[0];  // a thermometer code is zero exactly when its first bit is

  lna_seq_icg u_icg (
      .clk (clk),
      .gate(en | busy),
      .gclk(gclk)
  );

  // Shifts in en: ones while awake, all zero at the first edge with en low.
  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) cnt_q <= '0;
    else cnt_q <= en ? {cnt_q[2:0], 1'b1} : '0;
  end

  assign on  = en;
  assign pre = en & ~cnt_q[1];  // falls at the 2nd edge
  assign rdy = en & cnt_q[3];   // rises at the 4th edge

endmodule
