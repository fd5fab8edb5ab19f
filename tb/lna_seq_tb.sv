// Wake sequencer testbench
`timescale 1ns / 1ps

module lna_seq_tb;

  localparam realtime PERIOD = 31.25;      // 32 MHz
  localparam realtime LAUNCH_MAX = 5.0;    // en and lp_req launched within this after a rising clk edge
  localparam realtime PHASE_STEP = 0.25;
  localparam realtime PRE_MIN = 57.0;
  localparam realtime PRE_MAX = 2 * PERIOD;
  localparam realtime RDY_MIN = 4 * PERIOD - LAUNCH_MAX;
  localparam realtime RDY_MAX = 4 * PERIOD;
  localparam realtime SETTLE = 0.01;       // compare this long after each event
  localparam realtime TIME_TOL = 0.001;
  localparam realtime IOK_SAFE = 25.5;     // iok moved this far at most past a whole period after en
  localparam int PRINT_MAX = 200;
  localparam int SEED = 20240611;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en;  // unknown until the controller drives it
  logic lp_req = 1'b0;
  logic iok = 1'b1;
  logic on, pre, lp, rdy;

  lna_seq dut (
      .clk   (clk),
      .rst_n (rst_n),
      .en    (en),
      .lp_req(lp_req),
      .iok   (iok),
      .on    (on),
      .pre   (pre),
      .lp    (lp),
      .rdy   (rdy)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Bookkeeping
  string case_name = "start";
  int unsigned cases = 0;
  int unsigned checks = 0;
  int unsigned failures = 0;
  bit armed = 1'b0;

  function automatic void check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= PRINT_MAX) $display("FAIL t=%0.3f ns case=%s %s", $realtime, case_name, what);
    end
  endfunction

  // Reference model: rising edges of this wake, the first that found iok high (or
  // came just before the falling edge that did), the last that changed the mode
  int unsigned rises = 0;
  int unsigned seen_at = 0;     // zero until iok is seen
  int unsigned changed_at = 0;  // zero until the mode changes
  int unsigned pre_edge;        // rising edge at which pre falls, zero until iok is seen
  logic model_lp = 1'b0;
  bit awake_rise = 1'b0;   // awake and out of reset at the last rising edge
  bit gclk_due = 1'b0;     // the counter clock must pulse at this edge
  bit rise_misses = 1'b0;  // the rising-edge flag misses iok at the next edge (forced in the bench)
  bit fall_misses = 1'b0;  // the falling-edge flag misses iok at the next edge (forced in the bench)

  // Edges of this wake that the timing checks count from; a falling edge that finds
  // iok counts from the rising edge before it
  realtime iok_edge = 0.0, change_edge = 0.0;
  bit iok_edge_seen = 1'b0, changed = 1'b0;

  // End the precharge at the rising edge after the one that saw iok, and no earlier
  // than the second rising edge after the last change
  always @* begin
    if (seen_at == 0) pre_edge = 0;
    else if (seen_at + 1 > changed_at + 2) pre_edge = seen_at + 1;
    else pre_edge = changed_at + 2;
  end

  // Step at each rising clk edge while awake, from the values before the edge. The
  // assignments are nonblocking, so that a reader at the same edge sees the state
  // before it.
  always @(posedge clk) begin
    gclk_due = en === 1'b1 && (pre_edge == 0 || rises < pre_edge + 2 || lp_req !== model_lp);
    awake_rise = rst_n === 1'b1 && en === 1'b1;
    if (awake_rise) begin
      rises <= rises + 1;
      if (lp_req !== model_lp) begin
        model_lp <= lp_req;
        changed_at <= rises + 1;
        changed <= 1'b1;
        change_edge <= $realtime;
      end
      if (iok === 1'b1 && seen_at == 0 && !rise_misses) begin
        seen_at <= rises + 1;
        iok_edge_seen <= 1'b1;
        iok_edge <= $realtime;
      end
    end
    rise_misses = 1'b0;
  end

  // Look for iok at the falling edge of each gated pulse while awake
  always @(negedge clk) begin
    if (awake_rise && rst_n === 1'b1 && en === 1'b1 && iok === 1'b1 && seen_at == 0 && !fall_misses) begin
      seen_at <= rises;
      iok_edge_seen <= 1'b1;
      iok_edge <= $realtime - PERIOD / 2;
    end
    fall_misses = 1'b0;
  end

  // Clear the count and the flag in sleep and reset; the mode follows lp_req in
  // sleep and is zero in reset
  always @(rst_n or en or lp_req) begin
    if (rst_n !== 1'b1 || en !== 1'b1) begin
      rises <= 0;
      seen_at <= 0;
      changed_at <= 0;
      iok_edge_seen <= 1'b0;
      changed <= 1'b0;
    end
    if (rst_n === 1'b0) model_lp <= 1'b0;
    else if (rst_n === 1'b1 && en === 1'b0) model_lp <= lp_req;
  end

  wire model_on = en;
  wire model_pre = en && (pre_edge == 0 || rises < pre_edge);
  wire model_rdy = en && pre_edge != 0 && rises >= pre_edge + 2;

  // Compare after every event, once the zero-delay logic has settled; time the
  // settled pre and rdy from en, from the first iok edge and from the last change
  realtime en_rose = 0.0, pre_fell = 0.0, event_time, expected;
  logic last_pre = 1'b0, last_rdy = 1'b0;
  bit reset_in_wake = 1'b0;

  always @(posedge en) begin
    en_rose = $realtime;
    reset_in_wake = !rst_n;
  end

  always @(negedge rst_n) reset_in_wake = 1'b1;

  function automatic bit plain_wake;
    return iok_edge_seen && !changed && iok_edge - en_rose <= PERIOD + TIME_TOL;
  endfunction

  always @(clk or en or rst_n or lp_req or iok or on or pre or lp or rdy) begin
    event_time = $realtime;
    #(SETTLE);
    if (armed) begin
      check(on === model_on, $sformatf("on=%b, model %b", on, model_on));
      check(pre === model_pre, $sformatf("pre=%b, model %b (edge %0d, pre ends at %0d)", pre, model_pre,
                                         rises, pre_edge));
      check(lp === model_lp, $sformatf("lp=%b, model %b (lp_req %b)", lp, model_lp, lp_req));
      check(rdy === model_rdy, $sformatf("rdy=%b, model %b (edge %0d, pre ends at %0d)", rdy, model_rdy,
                                         rises, pre_edge));
      if (last_pre === 1'b1 && pre === 1'b0 && en === 1'b1 && !reset_in_wake) begin
        pre_fell = event_time;
        expected = iok_edge + PERIOD;
        if (changed && change_edge + 2 * PERIOD > expected) expected = change_edge + 2 * PERIOD;
        check(iok_edge_seen && pre_fell > expected - TIME_TOL && pre_fell < expected + TIME_TOL,
              $sformatf("pre fell %0.3f ns after en, wanted %0.3f ns", pre_fell - en_rose,
                        expected - en_rose));
        if (plain_wake())
          check(pre_fell - en_rose >= PRE_MIN - TIME_TOL && pre_fell - en_rose <= PRE_MAX + TIME_TOL,
                $sformatf("pre width %0.3f ns, wanted %0.1f to %0.1f", pre_fell - en_rose, PRE_MIN, PRE_MAX));
      end
      if (last_rdy === 1'b0 && rdy === 1'b1 && !reset_in_wake) begin
        if (plain_wake())
          check(event_time - en_rose >= RDY_MIN - TIME_TOL && event_time - en_rose <= RDY_MAX + TIME_TOL,
                $sformatf("rdy %0.3f ns after en, wanted %0.1f to %0.1f", event_time - en_rose, RDY_MIN, RDY_MAX));
        check(event_time - pre_fell > 2 * PERIOD - TIME_TOL && event_time - pre_fell < 2 * PERIOD + TIME_TOL,
              $sformatf("rdy %0.3f ns after pre fell, wanted %0.2f", event_time - pre_fell, 2 * PERIOD));
      end
    end
    last_pre = pre;
    last_rdy = rdy;
  end

  // Fail two changes of one output at one instant (a zero-width glitch)
  realtime pre_changed = -1.0, rdy_changed = -1.0, lp_changed = -1.0;

  always @(pre)
    if (armed) begin
      check($realtime != pre_changed, "glitch on pre");
      pre_changed = $realtime;
    end

  always @(rdy)
    if (armed) begin
      check($realtime != rdy_changed, "glitch on rdy");
      rdy_changed = $realtime;
    end

  // Check that lp moves while awake only at a gated clock edge, and once
  realtime gclk_rose = -1.0;

  always @(posedge dut.gclk) gclk_rose = $realtime;

  always @(lp)
    if (armed) begin
      check($realtime != lp_changed, "glitch on lp");
      lp_changed = $realtime;
      check(en !== 1'b1 || rst_n !== 1'b1 || $realtime == gclk_rose,
            "lp moved while awake away from a gated clock edge");
    end

  // Check that lp holds lp_req's level as on rises
  always @(posedge on)
    if (armed) check(lp === lp_req, $sformatf("lp=%b as on rose, lp_req %b", lp, lp_req));

  // Check the counter clock: pulses only where due, so it is idle in sleep
  bit gclk_seen = 1'b0;

  always @(posedge dut.gclk) gclk_seen = 1'b1;

  always @(posedge clk) begin
    #(SETTLE);
    if (armed)
      check(gclk_seen == gclk_due, $sformatf("gated clock %s at this edge", gclk_seen ? "pulsed" : "idle"));
    gclk_seen = 1'b0;
  end

  // Drive iok as lna_bias gives it while iok_follow is set: low in sleep, and
  // toggled from low at each time in iok_at (ns after en rose, the first
  // iok_toggles of them) while en stays high
  bit iok_follow = 1'b0;
  realtime iok_at[0:15];
  int iok_toggles = 0;

  always @(posedge en)
    if (iok_follow) begin : pattern
      realtime rose;
      rose = $realtime;
      for (int i = 0; i < iok_toggles && en === 1'b1; i++) begin
        fork
          #(rose + iok_at[i] - $realtime);
          @(negedge en);
        join_any
        disable fork;
        if (en === 1'b1) iok = ~iok;
      end
    end

  always @(negedge en) if (iok_follow) iok = 1'b0;

  // Stimulus helpers

  // Drive en N rising edges after the last drive, PHASE ns after that edge.
  // Phase 0 is a launch with no clock-to-output delay: the sequencer still
  // sees the old value at that edge, as it would from the controller's flop.
  task automatic set_en(input logic value, input int n, input realtime phase);
    repeat (n) @(posedge clk);
    if (phase == 0.0) en <= value;
    else #(phase) en = value;
  endtask

  // Drive lp_req in the same way
  task automatic set_lp(input logic value, input int n, input realtime phase);
    repeat (n) @(posedge clk);
    if (phase == 0.0) lp_req <= value;
    else #(phase) lp_req = value;
  endtask

  // Drive en and lp_req at the next rising edge, each at its own phase
  task automatic step(input logic en_next, input realtime en_phase, input logic lp_next,
                      input realtime lp_phase);
    @(posedge clk);
    if (en_phase == 0.0) en <= en_next;
    if (lp_phase == 0.0) lp_req <= lp_next;
    if (en_phase <= lp_phase) begin
      if (en_phase > 0.0) #(en_phase) en = en_next;
      if (lp_phase > 0.0) #(lp_phase - en_phase) lp_req = lp_next;
    end else begin
      if (lp_phase > 0.0) #(lp_phase) lp_req = lp_next;
      #(en_phase - lp_phase) en = en_next;
    end
  endtask

  task automatic wake(input int high, input int low, input realtime rise, input realtime fall);
    set_en(1'b1, low, rise);
    set_en(1'b0, high, fall);
  endtask

  // Wake in mode LP_WAKE, change lp_req to LP_AWAKE AT edges after en rose, then sleep
  task automatic mode_wake(input logic lp_wake, input logic lp_awake, input int at, input int high,
                           input realtime rise, input realtime change, input realtime fall);
    set_lp(lp_wake, 1, 3.0);
    set_en(1'b1, 1, rise);
    set_lp(lp_awake, at, change);
    set_en(1'b0, high - at, fall);
  endtask

  // Let iok rise DELAY ns after each rise of en, or never for a negative delay
  task automatic iok_after(input realtime delay);
    iok_follow = 1'b1;
    iok_toggles = delay < 0.0 ? 0 : 1;
    iok_at[0] = delay;
  endtask

  // Hold iok high from here on, as in a bench without the bias block
  task automatic iok_held;
    iok_follow = 1'b0;
    iok = 1'b1;
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    cases++;
    $display("case %s", name);
  endtask

  // Sleep a few cycles so that every count has cleared
  task automatic end_case;
    set_en(1'b0, 1, 1.0);
    repeat (3) @(posedge clk);
  endtask

  // Assert and release reset in the clk low phase, away from any edge
  task automatic pulse_reset(input realtime assert_at, input int cycles);
    #(assert_at) rst_n = 1'b0;
    repeat (cycles) @(negedge clk);
    #(PERIOD / 4) rst_n = 1'b1;
  endtask

  function automatic realtime phase_of(input int i);
    return i * PHASE_STEP;
  endfunction

  // An iok time after en that keeps iok's edges away from the rising clk edges, and on
  // a quarter-nanosecond grid from the falling ones
  function automatic realtime iok_time(input int whole, input realtime part);
    return whole * PERIOD + part;
  endfunction

  // The first rising gated edge after en, for a launch PHASE ns after a rising edge
  function automatic realtime first_rise(input realtime phase);
    return PERIOD - phase;
  endfunction

  // Cases
  realtime launch_phases[0:3] = '{0.0, 1.0, 2.0, LAUNCH_MAX};
  int seed = SEED;
  int high, low, steps;
  realtime rise, fall, hit, delay;
  logic next_lp;

  initial begin
    steps = $rtoi(LAUNCH_MAX / PHASE_STEP);

    // Wake from reset. Reset and en are driven low by edges after power-up, because
    // a declaration's initial value wakes no always_ff.
    begin_case("wake_from_reset");
    #(0.25) en = 1'b0;
    #(0.25) rst_n = 1'b0;
    #(0.5) armed = 1'b1;
    @(negedge clk) #(PERIOD / 4) rst_n = 1'b1;
    wake(8, 2, 1.0, 1.0);
    end_case();

    // Back-to-back wakes, sleeps of a few cycles
    begin_case("back_to_back");
    wake(6, 1, 2.0, 2.0);
    wake(6, 3, 2.0, 2.0);
    wake(6, 2, 0.0, 0.0);
    wake(12, 2, LAUNCH_MAX, LAUNCH_MAX);
    end_case();

    // Sleeps of one period, each launch phase pair at its extremes
    begin_case("sleep_one_period");
    wake(6, 1, 0.0, 0.0);
    wake(6, 1, LAUNCH_MAX, LAUNCH_MAX);
    wake(6, 1, 0.0, LAUNCH_MAX);
    wake(6, 1, LAUNCH_MAX, 0.0);
    wake(6, 1, 2.5, 2.5);
    wake(6, 1, 1.0, 4.0);
    end_case();

    // en shorter than pre and than the wait for rdy, each followed by a full wake
    begin_case("short_en");
    for (int n = 1; n <= 5; n++) begin
      wake(n, 1, 1.0, 4.0);
      wake(6, 1, 4.0, 1.0);
    end
    end_case();

    // Every launch phase, rise and fall, with en falling at the edges where pre and rdy step
    begin_case("launch_phase");
    for (int length = 2; length <= 6; length += 2)
      for (int r = 0; r <= steps; r++)
        for (int f = 0; f <= steps; f++)
          wake(length, 1, phase_of(r), phase_of(f));
    end_case();

    // Reset while awake: pre again at once, the count restarts after release
    begin_case("reset_mid_wake");
    for (int at = 1; at <= 6; at++) begin
      set_en(1'b1, 2, 1.5);
      repeat (at) @(posedge clk);
      pulse_reset(at % 2 ? 3.0 : 20.0, 1 + at % 2);
      set_en(1'b0, 6, 1.5);
    end

    // Reset between en falling and the clearing edge
    set_en(1'b1, 2, 1.5);
    set_en(1'b0, 6, 1.5);
    pulse_reset(5.0, 2);
    wake(6, 1, 1.5, 1.5);
    end_case();

    // Random wakes, sleeps and phases
    begin_case("random");
    for (int k = 0; k < 400; k++) begin
      high = 1 + $unsigned($random(seed)) % 8;
      low = 1 + $unsigned($random(seed)) % 5;
      rise = phase_of($unsigned($random(seed)) % (steps + 1));
      fall = phase_of($unsigned($random(seed)) % (steps + 1));
      if ($unsigned($random(seed)) % 20 == 0) begin
        set_en(1'b1, low, rise);
        hit = PHASE_STEP / 2 + phase_of($unsigned($random(seed)) % 100);
        repeat ($unsigned($random(seed)) % high) @(posedge clk);
        pulse_reset(hit, 1);
        set_en(1'b0, 2, fall);
      end else begin
        wake(high, low, rise, fall);
      end
    end
    end_case();

    // A mode change after rdy, both ways, at each launch phase pair at its extremes,
    // from either mode at the wake; a second change after the first one's rdy
    begin_case("lp_after_rdy");
    for (int from = 0; from <= 1; from++)
      for (int r = 0; r <= 1; r++)
        for (int c = 0; c <= 1; c++) begin
          set_lp(from[0], 1, 3.0);
          set_en(1'b1, 1, r * LAUNCH_MAX);
          set_lp(!from[0], 6, c * LAUNCH_MAX);
          set_lp(from[0], 6, (1 - c) * LAUNCH_MAX);
          set_lp(!from[0], 5, c * LAUNCH_MAX);
          set_en(1'b0, 8, 2.0);
        end
    set_lp(1'b0, 1, 1.0);
    end_case();

    // A mode change inside the precharge and before rdy, at each edge after en rose
    begin_case("lp_in_precharge");
    for (int from = 0; from <= 1; from++)
      for (int at = 1; at <= 5; at++)
        for (int c = 0; c <= steps; c += steps / 2) begin
          mode_wake(from[0], !from[0], at, 10, 1.5, phase_of(c), 3.5);

          // Two changes in a row, one edge apart
          set_lp(from[0], 1, 3.0);
          set_en(1'b1, 1, 1.5);
          set_lp(!from[0], at, phase_of(c));
          set_lp(from[0], 1, 1.0);
          set_en(1'b0, 9, 2.5);
        end
    set_lp(1'b0, 1, 1.0);
    end_case();

    // lp_req toggling at every edge while awake, then held until rdy; then toggling
    // through the fall of en into sleep, at another phase than en's
    begin_case("lp_every_cycle");
    for (int n = 1; n <= 8; n++) begin
      set_en(1'b1, 2, 2.0);
      repeat (n) step(1'b1, 2.0, !lp_req, 0.5 * n);
      set_en(1'b0, 7, 2.0);
    end
    for (int n = 1; n <= 6; n++) begin
      set_en(1'b1, 2, 1.0);
      repeat (n) step(1'b1, 1.0, !lp_req, 3.0);
      step(1'b0, 1.0, !lp_req, 3.0);
      repeat (4) step(1'b0, 1.0, !lp_req, 3.0);
      step(1'b0, 1.0, !lp_req, 0.0);
      set_lp(1'b0, 1, 1.0);
    end
    end_case();

    // A wake straight into low power: lp_req high one or more edges before en, lp high
    // as on rises; lp_req moved in sleep; short wakes in low power
    begin_case("lp_wake");
    for (int lead = 1; lead <= 3; lead++)
      for (int r = 0; r <= steps; r += steps / 2) begin
        set_lp(1'b1, 2, 1.0 + r * 0.15);
        set_en(1'b1, lead, phase_of(r));
        set_en(1'b0, 7, 2.0);
        set_lp(1'b0, 1, 0.0);
      end
    for (int n = 1; n <= 5; n++) begin
      set_lp(1'b1, 1, 2.0);
      set_lp(1'b0, 1, 0.0);
      set_lp(1'b1, 1, 4.0);
      wake(n, 1, 1.0, 4.0);
      wake(6, 1, 0.0, 0.0);
    end

    // Reset in sleep and while awake in low power: lp low in reset, high again after
    set_lp(1'b1, 1, 1.0);
    pulse_reset(5.0, 2);
    wake(6, 2, 1.0, 1.0);
    set_en(1'b1, 2, 1.0);
    repeat (5) @(posedge clk);
    pulse_reset(3.0, 1);
    set_en(1'b0, 7, 1.0);
    set_lp(1'b0, 1, 1.0);
    end_case();

    // iok before the first rising gated edge, at each launch phase, in a wake and in
    // one with a mode change at the second edge; then 26 ns after en, the earliest
    // of a normal wake
    begin_case("iok_at_first_rise");
    for (int r = 0; r < 4; r++) begin
      rise = launch_phases[r];
      for (int i = 0; i <= 2; i++) begin
        iok_after(0.5 + i * (first_rise(rise) - 1.0) / 2);
        wake(8, 1, rise, 2.0);
        mode_wake(1'b0, 1'b1, 1, 10, rise, 2.0, 2.0);
      end
    end
    iok_after(26.0);
    wake(8, 1, 2.0, 2.0);
    end_case();

    // iok between the first rising and the first falling gated edge, at each launch
    // phase as before; then from 30 to 39 ns after en, as in a normal wake launched
    // 2 ns after its edge (the first rising gated edge 29.25 ns after en)
    begin_case("iok_at_first_fall");
    for (int r = 0; r < 4; r++) begin
      rise = launch_phases[r];
      for (int i = 0; i <= 2; i++) begin
        iok_after(first_rise(rise) + 0.5 + i * (PERIOD / 2 - 1.0) / 2);
        wake(8, 1, rise, 2.0);
        mode_wake(1'b0, 1'b1, 1, 10, rise, 2.0, 2.0);
      end
    end
    for (int i = 0; i <= 3; i++) begin
      iok_after(30.0 + 3.0 * i);
      wake(8, 1, 2.0, 2.0);
    end
    end_case();

    // iok between the first falling and the second rising gated edge
    begin_case("iok_at_second_rise");
    for (int r = 0; r < 4; r++) begin
      rise = launch_phases[r];
      for (int i = 0; i <= 2; i++) begin
        iok_after(first_rise(rise) + PERIOD / 2 + 0.5 + i * (PERIOD / 2 - 1.0) / 2);
        wake(8, 1, rise, 2.0);
        mode_wake(1'b0, 1'b1, 1, 10, rise, 2.0, 2.0);
      end
    end
    end_case();

    // iok late: 40 ns and 100 ns after en, then at four points in each of the first seven
    // periods after en, each delay also in a wake with a mode change during the wait
    begin_case("iok_late");
    iok_after(40.0);
    wake(10, 2, 1.0, 1.0);
    wake(10, 2, LAUNCH_MAX, 0.0);
    iok_after(100.0);
    wake(12, 2, 1.0, 1.0);
    wake(12, 2, 0.0, LAUNCH_MAX);
    for (int whole = 0; whole <= 6; whole++)
      for (int part = 0; part <= 3; part++) begin
        iok_after(iok_time(whole, 0.5 + part * (IOK_SAFE - 0.5) / 3));
        wake(12, 1, 2.5, 2.5);
        mode_wake(1'b0, 1'b1, 1 + whole % 4, 14, 1.0, 2.0, 1.0);
      end
    set_lp(1'b0, 1, 1.0);
    end_case();

    // iok's delay swept over five periods: in quarter-nanosecond steps at the launch
    // phase of a normal wake, in 1 ns steps at the extreme phases and with a mode
    // change at the second, third or fourth edge. The grid keeps iok off the clk edges.
    begin_case("iok_sweep");
    for (int i = 0; i < 5 * PERIOD / PHASE_STEP; i++) begin
      iok_after(0.1 + i * PHASE_STEP);
      wake(10, 1, 2.0, 2.0);
    end
    for (int i = 0; i < 5 * PERIOD; i++) begin
      iok_after(0.1 + i);
      wake(10, 1, 0.0, 1.0);
      wake(10, 1, LAUNCH_MAX, 1.0);
      mode_wake(1'b0, 1'b1, 1 + i % 3, 12, 2.0, 2.0, 2.0);
    end
    set_lp(1'b0, 1, 1.0);
    end_case();

    // iok never comes: pre high and rdy low as long as en is high, the clock running;
    // a mode change changes nothing else. The next wake gets iok.
    begin_case("iok_never");
    iok_after(-1.0);
    wake(40, 2, 1.0, 1.0);
    mode_wake(1'b0, 1'b1, 5, 30, 2.0, 2.0, 2.0);
    mode_wake(1'b1, 1'b0, 3, 30, 2.0, 2.0, 2.0);
    iok_after(8.75);
    wake(8, 1, 1.0, 1.0);
    end_case();

    // iok bouncing before it latches: pulses between edges are not taken, a pulse
    // across an edge of either kind is, and later falls change nothing
    begin_case("iok_bounce");
    iok_follow = 1'b1;
    iok = 1'b0;
    iok_toggles = 16;
    iok_at = '{8.0, 14.0, 40.0, 46.0, 70.0, 80.0, 100.0, 110.0,
               135.0, 170.0, 180.0, 200.0, 230.0, 240.0, 260.0, 265.0};
    wake(14, 2, 1.0, 1.0);
    wake(14, 2, LAUNCH_MAX, 2.0);
    mode_wake(1'b0, 1'b1, 7, 16, 1.0, 2.0, 1.0);
    iok_at = '{8.0, 14.0, 25.0, 35.0, 100.0, 110.0, 130.0, 140.0,
               170.0, 180.0, 200.0, 210.0, 230.0, 240.0, 260.0, 265.0};
    wake(14, 2, 0.0, 2.0);
    wake(14, 2, LAUNCH_MAX, 2.0);
    mode_wake(1'b0, 1'b1, 2, 12, 1.0, 2.0, 1.0);
    mode_wake(1'b1, 1'b0, 6, 14, 1.0, 2.0, 1.0);

    // Pulses in the gaps on both sides of the edges, then one across the third
    // falling edge (at launch phase 1 ns) or the third rising one (at 2 ns)
    iok_at = '{8.0, 14.0, 32.0, 44.0, 47.0, 60.0, 63.0, 76.0,
               78.0, 92.0, 100.0, 110.0, 150.0, 160.0, 200.0, 265.0};
    wake(14, 2, 1.0, 1.0);
    wake(14, 2, 2.0, 1.0);
    mode_wake(1'b0, 1'b1, 4, 16, 1.0, 2.0, 1.0);
    end_case();

    // en falling while iok is still low, at each edge of the wait, then a wake with iok
    begin_case("iok_low_en_fall");
    for (int n = 1; n <= 6; n++) begin
      iok_after(iok_time(n, 8.75));
      wake(n, 1, 1.0, n % 2 ? 0.0 : 4.0);
      mode_wake(1'b0, 1'b1, 1, n, 1.0, 2.0, 3.0);
      iok_after(1.0);
      wake(6, 1, 2.0, 2.0);
      set_lp(1'b0, 1, 1.0);
    end
    end_case();

    // iok moving inside a flag's aperture at the first, second or third rising or
    // falling edge, the flag taking it or forced to miss it, with or without a mode
    // change at the next rising edge. A miss at a rising edge costs nothing while iok
    // stays high, since the falling edge takes it; a miss at a falling edge ends the
    // precharge one rising edge later. A pulse across the edge is latched if the flag
    // takes it and forgotten if not, and iok then comes back two periods later.
    begin_case("iok_aperture");
    iok_follow = 1'b0;
    iok = 1'b0;
    for (int wait_edges = 1; wait_edges <= 3; wait_edges++)
      for (int falling = 0; falling <= 1; falling++)
        for (int miss = 0; miss <= 1; miss++)
          for (int held = 0; held <= 1; held++)
            for (int change = 0; change <= 1; change++) begin
              set_en(1'b1, 2, 2.0);

              // Move iok from 0.5 ns before the edge, and lp_req after the rising
              // edge for a change at the next one
              if (falling && change) begin
                #(wait_edges * PERIOD - 1.0) lp_req = 1'b1;
                #(PERIOD / 2 - 2.0);
              end else begin
                #(wait_edges * PERIOD + falling * PERIOD / 2 - 3.0);
              end
              if (miss && falling) force dut.iok_fall_q = 1'b0;
              if (miss && !falling) force dut.iok_q = 1'b0;
              rise_misses = miss && !falling;
              fall_misses = miss && falling;
              #(0.5) iok = 1'b1;
              #(1.0) if (!held) iok = 1'b0;
              if (miss && falling) release dut.iok_fall_q;
              if (miss && !falling) release dut.iok_q;
              if (change && !falling) lp_req = 1'b1;
              if (!held) #(2 * PERIOD + 5.0) iok = 1'b1;

              set_en(1'b0, 8, 2.0);
              iok = 1'b0;
              set_lp(1'b0, 1, 1.0);
            end
    iok_held();
    end_case();

    // Random wakes, mode changes, iok delays and resets
    begin_case("random_modes");
    for (int k = 0; k < 300; k++) begin
      low = 1 + $unsigned($random(seed)) % 4;
      high = 1 + $unsigned($random(seed)) % 14;
      rise = phase_of($unsigned($random(seed)) % (steps + 1));
      fall = phase_of($unsigned($random(seed)) % (steps + 1));
      if ($unsigned($random(seed)) % 8 == 0) iok_after(-1.0);
      else iok_after(iok_time($unsigned($random(seed)) % 6,
                              0.5 + phase_of($unsigned($random(seed)) % 101)));

      // Sleep, lp_req moved at random, and held at the edge that launches en
      repeat (low) step(1'b0, 1.0, $unsigned($random(seed)) % 3 == 0 ? !lp_req : lp_req,
                        phase_of($unsigned($random(seed)) % (steps + 1)));
      if ($unsigned($random(seed)) % 40 == 0) pulse_reset(2.0, 1);
      set_en(1'b1, 1, rise);

      // Awake, lp_req moved at random, at another phase than en's fall
      for (int i = 1; i < high; i++) begin
        next_lp = $unsigned($random(seed)) % 4 == 0 ? !lp_req : lp_req;
        if ($unsigned($random(seed)) % 40 == 0) begin
          @(posedge clk);
          pulse_reset(PHASE_STEP / 2 + phase_of($unsigned($random(seed)) % 100), 1);
        end else begin
          step(1'b1, 0.0, next_lp, phase_of($unsigned($random(seed)) % (steps + 1)));
        end
      end
      delay = phase_of($unsigned($random(seed)) % (steps + 1));
      step(1'b0, fall, $unsigned($random(seed)) % 4 == 0 && delay != fall ? !lp_req : lp_req, delay);
    end
    iok_held();
    set_lp(1'b0, 1, 1.0);
    end_case();

    $display("cases = %0d", cases);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a bench that hangs
  initial begin
    #(2ms);
    $display("watchdog: bench did not end by %0t", $realtime);
    $fatal(1);
  end

endmodule
