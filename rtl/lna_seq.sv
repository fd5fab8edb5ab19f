// lna_seq: wake sequencer of the tabwakelna LNA
`timescale 1ns / 1ps

module lna_seq (
    input  logic clk,     // 32 MHz, goes to the clock gate only
    input  logic rst_n,   // asynchronous reset, active low: count, flag and mode to zero
    input  logic en,      // wake request
    input  logic lp_req,  // low-power request, launched from a rising clk edge as en is
    input  logic iok,     // reference current present, from lna_bias, asynchronous
    output logic on,      // LNA on
    output logic pre,     // precharge (filter bypass)
    output logic lp,      // low-power mode
    output logic rdy      // LNA settled
);

  // Count edges as a thermometer code (bit i set from the (i+1)th edge on), so that
  // each output is en and one flop and cannot glitch when the count steps.
  logic [3:0] cnt_q;   // rising gclk edges since the count started
  logic       iok_q;   // iok seen in this wake
  logic       clr_n;   // count and flag held at zero: reset, or en low
  logic       change;  // lp_req differs from lp
  logic       start;   // the count runs from this edge on
  logic       gclk;    // counter clock, running only while there is work

  // Clear the count as soon as en falls, not at the next edge. A clearing edge can
  // coincide with the launch of the next wake, and rdy would then pulse on the
  // last wake's count and pre rise late.
  assign clr_n = rst_n & en;

  // Gate the counter clock with en, and stop it once the count is full and the mode
  // matches its request: the count needs no clearing edge, so the clock is idle
  // through the whole sleep, and no flop or clock buffer switches while the
  // amplifier listens. A mode request after rdy opens the gate again.
  assign change = lp_req ^ lp;

  lna_seq_icg u_icg (
      .clk (clk),
      .gate(en & (~cnt_q[3] | change)),
      .gclk(gclk)
  );

  // Start the count at the first edge that finds iok high, and hold it started.
  // iok is asynchronous and reaches two flops, cnt_q[0] and iok_q, which can
  // disagree when it moves inside their aperture. If only cnt_q[0] takes it, iok_q
  // follows from cnt_q[0] at the next edge and the count runs from this one; if only
  // iok_q takes it, cnt_q[0] follows from iok_q and the count starts one edge later.
  // Either flop has a whole period to settle before another flop takes it, and
  // pre and rdy read neither.
  assign start = cnt_q[0] | iok_q | iok;

  // Shift in ones while awake; restart at an edge that changes the mode
  always_ff @(posedge gclk or negedge clr_n) begin
    if (!clr_n) cnt_q <= '0;
    else if (change) cnt_q <= '0;
    else cnt_q <= {cnt_q[2:0], start};
  end

  // Latch iok once a wake, kept through a mode change
  always_ff @(posedge gclk or negedge clr_n) begin
    if (!clr_n) iok_q <= 1'b0;
    else iok_q <= iok_q | iok | cnt_q[0];
  end

  // Take lp_req into the mode at each gated edge. While en is low the mode follows
  // lp_req with no clock (zero in reset), so that lp holds lp_req's level from the
  // moment en rises. lp_req must not move at the edge that launches en, since the
  // mode's load would then release as its level changes.
  lna_seq_mode u_mode (
      .clk  (gclk),
      .rst_n(rst_n),
      .en   (en),
      .req  (lp_req),
      .q    (lp)
  );

  assign on  = en;
  assign pre = en & ~cnt_q[1];  // falls at the 2nd count edge
  assign rdy = en & cnt_q[3];   // rises at the 4th count edge

endmodule
