// Wake sequencer reset test
`timescale 1ns / 1ps

module lna_seq_reset_tb;

  localparam realtime PERIOD = 31.25;
  localparam realtime SETTLE = 0.01;
  localparam int PRINT_MAX = 200;

  logic clk, rst_n, en, lp_req, iok;  // unknown at power-up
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

  // Clock that can be stopped at either level
  bit clk_run = 1'b0;

  always #(PERIOD / 2) if (clk_run) clk = ~clk;

  task automatic start_clock;
    if (!clk_run) begin
      #(PERIOD / 2 - 1.0) clk = 1'b0;
      clk_run = 1'b1;
    end
  endtask

  // Stop the clock once it reaches LEVEL; an unknown level stops it at once
  task automatic stop_clock(input logic level);
    if (clk_run && !$isunknown(level)) wait (clk === level);
    clk_run = 1'b0;
    clk = level;
  endtask

  // Bookkeeping
  string case_name = "power_up";
  int unsigned cases = 0;
  int unsigned checks = 0;
  int unsigned unknown = 0;
  bit armed = 1'b0;

  task automatic begin_case(input string name);
    case_name = name;
    cases++;
    $display("case %s", name);
  endtask

  // Check every output after each event, once settled, from reset on
  logic [3:0] outputs;

  always @(clk or en or rst_n or lp_req or iok or on or pre or lp or rdy) begin
    #(SETTLE);
    outputs = {on, pre, lp, rdy};
    if (armed)
      for (int i = 0; i < 4; i++) begin
        checks++;
        if ($isunknown(outputs[i])) begin
          unknown++;
          if (unknown <= PRINT_MAX)
            $display("UNKNOWN t=%0.3f ns case=%s %s=%b", $realtime, case_name,
                     i == 3 ? "on" : i == 2 ? "pre" : i == 1 ? "lp" : "rdy", outputs[i]);
        end
      end
  end

  // Put every input and state element at x, as at power-up. A state forced to x
  // under a clear that is already held would never be cleared in simulation, while a
  // flop in reset cannot hold it in silicon.
  task automatic scramble;
    armed = 1'b0;
    rst_n = 1'bx;
    en = 1'bx;
    lp_req = 1'bx;
    iok = 1'bx;
    force dut.cnt_q = 'x;
    force dut.iok_q = 1'bx;
    force dut.iok_fall_q = 1'bx;
    force dut.changed_q = 1'bx;
    force dut.u_mode.q = 1'bx;
    force dut.u_icg.gate_l = 1'bx;
    #(1.0);
    release dut.cnt_q;
    release dut.iok_q;
    release dut.iok_fall_q;
    release dut.changed_q;
    release dut.u_mode.q;
    release dut.u_icg.gate_l;
    #(1.0);
  endtask

  // Assert reset with en at LEVEL and lp_req at MODE, iok present while en is high;
  // checking starts with the assertion
  task automatic assert_reset(input logic level, input logic mode);
    en = level;
    lp_req = mode;
    iok = level;
    #(1.0) rst_n = 1'b0;
    armed = 1'b1;
  endtask

  // Release reset in the clk low phase, or at once with the clock stopped
  task automatic release_reset;
    if (clk_run) begin
      @(negedge clk);
      #(PERIOD / 4);
    end else begin
      #(5.0);
    end
    rst_n = 1'b1;
  endtask

  // Drive en N rising edges on, 1 ns after the edge; iok follows it, 35 ns later as it
  // rises (after the first rising gated edge, before the first falling one)
  task automatic set_en(input logic value, input int n);
    repeat (n) @(posedge clk);
    #(1.0) en = value;
    if (value) #(35.0) iok = 1'b1;
    else iok = 1'b0;
  endtask

  // Drive lp_req N rising edges on, 1 ns after the edge
  task automatic set_lp(input logic value, input int n);
    repeat (n) @(posedge clk);
    #(1.0) lp_req = value;
  endtask

  // Two wakes after reset, the second after a sleep of one period: a mode change
  // after rdy in the first, and one back in sleep
  task automatic wakes;
    set_en(1'b1, 2);
    set_lp(!lp_req, 5);
    set_en(1'b0, 6);
    set_lp(!lp_req, 1);
    set_en(1'b1, 1);
    set_en(1'b0, 6);
    repeat (3) @(posedge clk);
    #(1.0) armed = 1'b0;
  endtask

  initial begin
    // Power-up: inputs and state unknown, the clock unknown until after reset
    begin_case("power_up_en_low");
    #(10.0) assert_reset(1'b0, 1'b0);
    #(20.0) start_clock();
    repeat (2) @(posedge clk);
    release_reset();
    wakes();

    begin_case("power_up_en_high");
    scramble();
    stop_clock(1'bx);
    rst_n = 1'bx;
    en = 1'bx;
    #(10.0) assert_reset(1'b1, 1'b1);
    #(20.0) start_clock();
    repeat (2) @(posedge clk);
    en = 1'b0;
    release_reset();
    wakes();

    begin_case("power_up_clock_high");
    scramble();
    stop_clock(1'b1);
    rst_n = 1'bx;
    en = 1'bx;
    #(10.0) assert_reset(1'b0, 1'b1);
    #(40.0) start_clock();
    release_reset();
    wakes();

    // Reset with the clock running
    begin_case("clock_running_en_low");
    start_clock();
    scramble();
    assert_reset(1'b0, 1'b0);
    repeat (3) @(posedge clk);
    release_reset();
    wakes();

    begin_case("clock_running_en_high");
    scramble();
    assert_reset(1'b1, 1'b1);
    repeat (3) @(posedge clk);
    release_reset();
    wakes();

    // Reset with the clock stopped, then released before and after it restarts
    begin_case("clock_stopped_low");
    stop_clock(1'b0);
    scramble();
    assert_reset(1'b0, 1'b1);
    #(50.0) en = 1'b1;
    #(50.0) en = 1'b0;
    release_reset();
    #(50.0) start_clock();
    wakes();

    begin_case("clock_stopped_high");
    stop_clock(1'b1);
    scramble();
    assert_reset(1'b1, 1'b0);
    #(50.0) start_clock();
    repeat (2) @(posedge clk);
    release_reset();
    set_en(1'b0, 3);
    wakes();

    // Reset in the middle of a wake, state known, in each clk phase and either mode
    begin_case("mid_wake");
    armed = 1'b1;
    for (int at = 1; at <= 5; at++) begin
      lp_req = at[0];
      set_en(1'b1, 2);
      repeat (at) @(posedge clk);
      #(at % 2 ? 3.0 : 20.0) rst_n = 1'b0;
      release_reset();
      set_en(1'b0, 6);
    end
    wakes();

    $display("cases = %0d", cases);
    $display("reset_checks = %0d", checks);
    $display("reset_unknown = %0d", unknown);
    $finish;
  end

  // Stop a test that hangs
  initial begin
    #(100us);
    $display("watchdog: reset test did not end by %0t", $realtime);
    $fatal(1);
  end

endmodule
