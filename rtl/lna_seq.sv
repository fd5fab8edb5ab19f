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

  // Count rising edges from the one that ends the precharge, as a thermometer code
  // (bit i set from the (i+1)th such edge on), so that each output is en and one
  // flop and cannot glitch when the count steps.
  logic [2:0] cnt_q;       // rising gclk edges from the one that ends the precharge
  logic       iok_q;       // iok seen at a rising gclk edge in this wake
  logic       iok_fall_q;  // iok seen at a falling gclk edge in this wake
  logic       changed_q;   // the last rising gclk edge changed the mode
  logic       clr_n;       // count and flags held at zero: reset, or en low
  logic       change;      // lp_req differs from lp
  logic       done;        // the precharge ends at this rising edge
  logic       gclk;        // counter clock, running only while there is work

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
      .gate(en & (~cnt_q[2] | change)),
      .gclk(gclk)
  );

  // End the precharge at the first rising edge after an edge of either kind that
  // found iok high. In a normal wake iok comes after the first rising edge, and a
  // falling edge takes it half a period before the second one. Hold pre through the
  // edge after a mode change, so that a change keeps it high for two rising edges.
  //
  // iok is asynchronous. Each flag takes it at one kind of edge, so no two flops
  // sample it at one instant, and either flag has at least half a period to settle
  // before done reads it. If iok_q misses iok as it rises, iok_fall_q takes it at
  // the falling edge that follows, and pre still falls at the next rising edge; if
  // iok_fall_q misses it, iok_q takes it at that rising edge, and pre falls one
  // rising edge later. pre and rdy read neither flag.
  assign done = (iok_q | iok_fall_q) & ~changed_q;

  // Shift in done while awake; restart at an edge that changes the mode
  always_ff @(posedge gclk or negedge clr_n) begin
    if (!clr_n) cnt_q <= '0;
    else if (change) cnt_q <= '0;
    else cnt_q <= {cnt_q[1:0], done};
  end

  // Latch iok once a wake, kept through a mode change; mark a changing edge
  always_ff @(posedge gclk or negedge clr_n) begin
    if (!clr_n) begin
      iok_q <= 1'b0;
      changed_q <= 1'b0;
    end else begin
      iok_q <= iok_q | iok;
      changed_q <= change;
    end
  end

  // Latch iok at the falling gated edges too
  always_ff @(negedge gclk or negedge clr_n) begin
    if (!clr_n) iok_fall_q <= 1'b0;
    else iok_fall_q <= iok_fall_q | iok;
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
  assign pre = en & ~cnt_q[0];  // falls as the count starts
  assign rdy = en & cnt_q[2];   // rises two rising edges later

endmodule
