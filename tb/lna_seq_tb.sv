// Wake sequencer testbench
`timescale 1ns / 1ps

module lna_seq_tb;

  localparam realtime PERIOD = 31.25;      // 32 MHz
  localparam realtime LAUNCH_MAX = 5.0;    // en launched within this after a rising clk edge
  localparam realtime PHASE_STEP = 0.25;
  localparam realtime PRE_MIN = 57.0;
  localparam realtime PRE_MAX = 2 * PERIOD;
  localparam realtime RDY_MIN = 4 * PERIOD - LAUNCH_MAX;
  localparam realtime RDY_MAX = 4 * PERIOD;
  localparam realtime SETTLE = 0.01;       // compare this long after each event
  localparam realtime TIME_TOL = 0.001;
  localparam int PRINT_MAX = 200;
  localparam int SEED = 20240611;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en;  // unknown until the controller drives it
  logic on, pre, rdy;

  lna_seq dut (
      .clk  (clk),
      .rst_n(rst_n),
      .en   (en),
      .on   (on),
      .pre  (pre),
      .rdy  (rdy)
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

  // Reference model: rising clk edges counted since en rose
  int unsigned edges = 0;
  bit gclk_due = 1'b0;   // the counter clock must pulse at this edge

  // Nonblocking, so that a reader at the same edge sees the count before it
  always @(posedge clk or negedge rst_n or negedge en) begin
    if (!rst_n || !en) edges <= 0;
    else if (edges < 15) edges <= edges + 1;
  end

  // Expect a counter clock pulse at each edge that finds en high and fewer than four
  // edges counted, and none in sleep or once the count is full
  always @(posedge clk) gclk_due = en === 1'b1 && edges < 4;

  wire model_on = en;
  wire model_pre = en && edges < 2;
  wire model_rdy = en && edges >= 4;

  // Compare after every event, once the zero-delay logic has settled;
  // measure the precharge width and the ready delay on the settled outputs
  realtime en_rose = 0.0, pre_fell = 0.0, event_time;
  logic last_pre = 1'b0, last_rdy = 1'b0;
  bit reset_in_wake = 1'b0;

  always @(posedge en) begin
    en_rose = $realtime;
    reset_in_wake = !rst_n;
  end

  always @(negedge rst_n) reset_in_wake = 1'b1;

  always @(clk or en or rst_n or on or pre or rdy) begin
    event_time = $realtime;
    #(SETTLE);
    if (armed) begin
      check(on === model_on, $sformatf("on=%b, model %b", on, model_on));
      check(pre === model_pre, $sformatf("pre=%b, model %b (edges %0d)", pre, model_pre, edges));
      check(rdy === model_rdy, $sformatf("rdy=%b, model %b (edges %0d)", rdy, model_rdy, edges));
      if (last_pre === 1'b1 && pre === 1'b0 && en === 1'b1 && !reset_in_wake) begin
        pre_fell = event_time;
        check(pre_fell - en_rose >= PRE_MIN - TIME_TOL && pre_fell - en_rose <= PRE_MAX + TIME_TOL,
              $sformatf("pre width %0.3f ns, wanted %0.1f to %0.1f", pre_fell - en_rose, PRE_MIN, PRE_MAX));
      end
      if (last_rdy === 1'b0 && rdy === 1'b1 && !reset_in_wake) begin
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
  realtime pre_changed = -1.0, rdy_changed = -1.0;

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

  // Check the counter clock: pulses only where due, so it is idle in sleep
  bit gclk_seen = 1'b0;

  always @(posedge dut.gclk) gclk_seen = 1'b1;

  always @(posedge clk) begin
    #(SETTLE);
    if (armed)
      check(gclk_seen == gclk_due, $sformatf("gated clock %s at this edge", gclk_seen ? "pulsed" : "idle"));
    gclk_seen = 1'b0;
  end

  // Stimulus helpers

  // Drive en N rising edges after the last drive, PHASE ns after that edge.
  // Phase 0 is a launch with no clock-to-output delay: the sequencer still
  // sees the old value at that edge, as it would from the controller's flop.
  task automatic set_en(input logic value, input int n, input realtime phase);
    repeat (n) @(posedge clk);
    if (phase == 0.0) en <= value;
    else #(phase) en = value;
  endtask

  task automatic wake(input int high, input int low, input realtime rise, input realtime fall);
    set_en(1'b1, low, rise);
    set_en(1'b0, high, fall);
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

  // Cases
  int seed = SEED;
  int high, low, steps;
  realtime rise, fall, hit;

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
