// lna_seq: wake sequencer of the tabwakelna LNA
`timescale 1ns / 1ps

module lna_seq (
    input  logic clk,    // 32 MHz, goes to the clock gate only
    input  logic rst_n,  // asynchronous reset, active low: count to zero
    input  logic en,     // wake request
    output logic on,     // LNA on
    output logic pre,    // precharge (filter bypass)
    output logic rdy     // LNA settled
);

  // Count edges as a thermometer code (bit i set from the (i+1)th edge on), so that
  // each output is en and one flop and cannot glitch when the count steps.
  logic [3:0] cnt_q;  // rising clk edges since en rose
  logic       clr_n;  // count held at zero: reset, or en low
  logic       gclk;   // counter clock, running only until the count is full

  // Clear the count as soon as en falls, not at the next edge. A clearing edge can
  // coincide with the launch of the next wake, and rdy would then pulse on the
  // last wake's count and pre rise late.
  assign clr_n = rst_n & en;

  // Gate the counter clock with en, and stop it once the count is full: the count
  // needs no clearing edge, so the clock is idle through the whole sleep, and no
  // flop or clock buffer switches while the amplifier listens.
  lna_seq_icg u_icg (
      .clk (clk),
      .gate(en & ~cnt_q[3]),
      .gclk(gclk)
  );

  // Shift in ones while awake
  always_ff @(posedge gclk or negedge clr_n) begin
    if (!clr_n) cnt_q <= '0;
    else cnt_q <= {cnt_q[2:0], 1'b1};
  end

  assign on  = en;
  assign pre = en & ~cnt_q[1];  // falls at the 2nd edge
  assign rdy = en & cnt_q[3];   // rises at the 4th edge

endmodule
