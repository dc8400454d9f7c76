`timescale 1ns/1ps
// A reference model of the controller's behaviour (what the pins must do, with the latencies
// it allows) runs beside le_ctrl; checkers compare them on every change.
module le_ctrl_tb;

  localparam int ReconnectCycles = 60;
  localparam int ReconnectLatest = 64;   // timer plus wake synchroniser and one spare
  localparam int OverlapLongest = 5;     // clock edges with both switches on
  localparam int SettleEdges = 12;       // synchroniser, make and break

  logic clk = 1'b0, rst_n = 1'b1, en = 1'b0, sel = 1'b0, bias_ok = 1'b0;
  logic run, track, s200, s50, msel, ready;

  le_ctrl dut (.*);

  // Probe clock, can be stopped
  real period = 20.0;
  bit clock_on = 1'b1;
  always begin
    #(period / 2);
    if (clock_on) clk = ~clk;
    else clk = 1'b0;
  end

  // Bias: BIAS_OK rises bias_delay after run, low in sleep
  real bias_delay = 1300.0;
  int wake_count = 0;
  task automatic bias_rise(input int wake);
    #(bias_delay);
    if (run && wake_count == wake) bias_ok = 1'b1;
  endtask
  always @(run) begin
    bias_ok = 1'b0;
    wake_count++;
    if (run) fork bias_rise(wake_count); join_none
  end

  int failures = 0;
  task automatic fail(input string what);
    failures++;
    $display("%t: FAIL %s (run %b track %b s200 %b s50 %b msel %b ready %b)", $realtime,
             what, run, track, s200, s50, msel, ready);
  endtask

  // Reference model: the setting the bank must settle at, and whether the next wake is cold
  bit model_cold = 1'b1;       // a reset since the last clocked wake
  bit model_setting = 1'b0;    // last setting settled while awake
  int awake_edges = 0;         // clock edges since the wake
  int sel_edges = 0;           // awake clock edges since sel last moved
  bit wake_is_cold;

  always @(negedge rst_n) model_cold = 1'b1;

  always @(posedge clk) begin
    if (run) begin
      awake_edges++;
      sel_edges++;
      if (awake_edges >= 3) model_cold = 1'b0;
      if (sel_edges >= SettleEdges) model_setting = sel;
    end
  end
  always @(sel) sel_edges = 0;

  // Wake: cold closes the hold switch with run, warm waits for the timer or BIAS_OK
  always @(posedge run) begin
    awake_edges = 0;
    wake_is_cold = model_cold | (sel != model_setting);
    #0.05;
    if (wake_is_cold && track !== 1'b1) fail("cold wake without track");
    if (!wake_is_cold && track !== bias_ok) fail("warm wake with track before the timer");
  end
  always @(posedge track) begin
    if (!wake_is_cold && !bias_ok && awake_edges < ReconnectCycles)
      fail($sformatf("track after %0d clock edges only", awake_edges));
  end
  always @(posedge clk) begin
    if (run && !track && awake_edges > ReconnectLatest) fail("timer did not reclose S1");
  end
  always @(negedge run) awake_edges = 0;

  // Pins that follow the others at once
  always @(en, rst_n, sel, bias_ok, run, track, s200, s50, msel, ready) begin
    #0.05;
    if (run !== (en & rst_n)) fail("run is not en & rst_n");
    if (!run && track !== 1'b0) fail("track in sleep");
    if (ready !== (run & track & (s200 ^ s50) & (s50 == sel))) fail("ready");
    if (rst_n && {s200, s50} == 2'b00) fail("no feedback switch on");
    if (rst_n && !(s200 & s50) && msel !== s50) fail("msel differs from the bank");
  end

  // Make before break: msel moves at the make, overlap bounded
  int both_edges = 0;
  always @(msel) begin
    #0.05;
    if (rst_n && !(s200 & s50)) fail("msel moved outside a make");
  end
  always @(posedge clk) begin
    if (s200 & s50 & run) begin
      both_edges++;
      if (both_edges == OverlapLongest + 1) fail("both switches on too long");
    end else both_edges = 0;
  end

  // Clock gating: no gated clock edge and no flop change in sleep
  int sleep_edges = 0, sleep_toggles = 0, busy_edges = 0, busy_before;
  realtime sleep_since = 0;
  always @(negedge run) sleep_since = $realtime;
  wire #0.01 run_late = run;  // an edge at the very moment of sleep still belongs to the wake
  always @(posedge dut.clock_awake or posedge dut.clock_busy)
    if (!run && !run_late) sleep_edges++;
  always @(posedge dut.clock_busy) busy_edges++;
  wire [16:0] flops = {dut.awake_meta, dut.awake, dut.sel_meta, dut.sel_sync, dut.bias_meta,
                       dut.bias_sync, dut.cold, dut.linked, dut.reconnect, dut.overlap};
  wire [2:0] bank = {dut.s200, dut.s50, dut.msel};
  always @(flops, bank) if (!run && rst_n && $realtime > sleep_since) sleep_toggles++;

  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
  endtask

  task automatic expect_settled(input string when);
    #0.1;
    if (!(s200 == !sel && s50 == sel && msel == sel)) fail({"bank not settled ", when});
    if (!ready) fail({"not ready ", when});
  endtask

  task automatic sleep_for(input realtime t);
    en = 1'b0;
    #(t);
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 0);
    // Reset asleep, clock running
    #1 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    #100;
    if ({run, track, s200, s50, msel, ready} !== 6'b001000) fail("state after reset");

    // Cold wake after reset
    en = 1'b1;
    cycles(20);
    expect_settled("after the cold wake");

    // Sleep and warm wake with the clock running: the timer wins
    sleep_for(2000);
    bias_delay = 1500.0;
    en = 1'b1;
    cycles(70);
    if (!track) fail("timer wake");
    expect_settled("after the timer wake");

    // Warm wake with CLK stopped: BIAS_OK recloses S1
    sleep_for(1000);
    clock_on = 1'b0;
    bias_delay = 1300.0;
    #500 en = 1'b1;
    #1000;
    if (track) fail("track before BIAS_OK with CLK stopped");
    #400;
    if (!track) fail("BIAS_OK wake with CLK stopped");
    expect_settled("after the BIAS_OK wake");
    clock_on = 1'b1;
    cycles(10);

    // Setting changed in sleep: cold wake, then make before break to 50 Ohm
    sleep_for(500);
    sel = 1'b1;
    #500 en = 1'b1;
    cycles(SettleEdges);
    expect_settled("at 50 Ohm after a cold wake");

    // Changes while awake, one inside the overlap
    #3;
    sel = 1'b0;
    cycles(SettleEdges);
    expect_settled("back at 200 Ohm");
    sel = 1'b1;
    cycles(4);
    sel = 1'b0;
    cycles(2 * SettleEdges);
    expect_settled("after a change in the overlap");
    sel = 1'b1;
    cycles(SettleEdges);
    expect_settled("at 50 Ohm awake");
    busy_before = busy_edges;
    cycles(100);
    if (busy_edges != busy_before) fail("busy clock runs settled");

    // Setting changed in sleep and back: warm wake
    sleep_for(300);
    sel = 1'b0;
    #300 sel = 1'b1;
    #300 en = 1'b1;
    cycles(70);
    expect_settled("after a warm wake at 50 Ohm");

    // Setting changed in sleep, CLK stopped: cold wake, bank moves when the clock returns
    sleep_for(500);
    clock_on = 1'b0;
    sel = 1'b0;
    #500 en = 1'b1;
    #1000;
    if (ready) fail("ready before the bank moved");
    if (!(s50 && !s200)) fail("bank moved without a clock");
    clock_on = 1'b1;
    cycles(SettleEdges);
    expect_settled("after the clock returned");

    // Slow clock (10 MHz): BIAS_OK wins over the 6 us timer
    sleep_for(1000);
    period = 100.0;
    bias_delay = 1200.0;
    #200 en = 1'b1;
    #1250;
    if (!track) fail("BIAS_OK wake at 10 MHz");
    cycles(SettleEdges);
    expect_settled("at 10 MHz");
    period = 20.0;

    // Reset while awake, released awake: cold wake at once
    #50 rst_n = 1'b0;
    #100;
    if (run || track || ready || !s200 || s50 || msel) fail("reset while awake");
    sel = 1'b1;
    #50 rst_n = 1'b1;
    cycles(SettleEdges);
    expect_settled("after reset released awake");
    #100;

    sleep_for(2000);
    $display("gated clock edges in sleep = %0d", sleep_edges);
    $display("flop changes in sleep = %0d", sleep_toggles);
    if (sleep_edges != 0) fail("gated clock in sleep");
    if (sleep_toggles != 0) fail("flop changed in sleep");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
