`timescale 1ns/1ps
// A reference model of the controller's behaviour (what the pins must do, with the latencies
// it allows) runs beside le_ctrl; checkers compare them on every change. Built with ROUTED,
// the same bench runs the flow's routed netlist on the kit's cell models (zero delay).
module le_ctrl_tb;

  localparam int ReconnectCycles = 60;
  localparam int ReconnectEdges = ReconnectCycles + 2;  // timer plus wake synchroniser
  localparam int OverlapCycles = 4;      // clock edges with both switches on
  localparam int SettleEdges = 12;       // synchroniser, make and break
  localparam int LinkEdges = 3;          // BIAS_OK synchroniser and the link
  localparam realtime PulseShortest = 9.9;  // half of CLK's 50 MHz period, less 0.1 ns
  localparam realtime LoadDelay = 1.0;   // the bank follows SEL in sleep within this

  logic clk = 1'b0, rst_n = 1'b1, en = 1'b0, sel = 1'b0, bias_ok = 1'b0;
  logic run, track, s200, s50, msel, ready, slew;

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
    $display("%t: FAIL %s (run %b track %b s200 %b s50 %b msel %b ready %b slew %b)",
             $realtime, what, run, track, s200, s50, msel, ready, slew);
  endtask

  // Reference model: the setting the bank must settle at, whether the next wake is cold, and
  // whether it is into another setting than the one at the sleep's entry
  bit model_cold = 1'b1;       // a reset since the last clocked wake
  bit model_setting = 1'b0;    // the bank's setting: SEL's at the wake, or settled while awake
  bit model_entry = 1'b0;      // model_setting as the last sleep began
  bit entry_race = 1'b0;       // SEL not yet applied as the sleep began: either record is right
  bit sel_race = 1'b0;         // SEL moves at EN's rise: either kind of wake is right
  bit wake_changed = 1'b0;     // this wake is into another setting: slew until the sleep
  bit changed_awake = 1'b0;    // SEL moved since the wake (a make may follow)
  int makes = 0;               // makes (both switches on) while awake
  int awake_edges = 0;         // clock edges since the wake
  int sel_edges = 0;           // awake clock edges since sel last moved
  int track_edges = 0;         // awake clock edges since track rose
  int both_edges = 0;          // awake clock edges with both switches on
  bit wake_is_cold;

  always @(negedge rst_n) model_cold = 1'b1;
  always @(sel) begin
    sel_edges = 0;
    if (run) changed_awake = 1'b1;
  end

  // Edges are counted before the flip-flops take them, so a change at edge N sees N
  always @(posedge clk) begin
    if (run) begin
      awake_edges++;
      sel_edges++;
      if (track) track_edges++;
      if (s200 & s50) begin
        both_edges++;
        // a bank that SEL at EN's rise left mixed is remade after the wake synchroniser
        if (both_edges > OverlapCycles && !sel_race) fail("both switches on too long");
      end
      if (awake_edges >= 3) model_cold = 1'b0;
      if (sel_edges >= SettleEdges) model_setting = sel;
      if (!track && !sel_race && awake_edges > ReconnectEdges) fail("timer did not reclose S1");
    end
  end

  // Wake: cold (after reset) closes the hold switch with run; warm and into another setting
  // wait for the timer or BIAS_OK, the latter with slew high until the next sleep
  always @(negedge run) begin
    entry_race = sel != model_setting;
    model_entry = model_setting;
  end
  always @(posedge run) begin
    awake_edges = 0;
    wake_is_cold = model_cold;
    wake_changed = !model_cold && sel != model_entry;
    model_setting = sel;
    changed_awake = sel_race;
    #0.05;
    if (sel_race) begin
      if (track !== (wake_is_cold | bias_ok) && track !== bias_ok) fail("track unknown");
    end else begin
      if (wake_is_cold && track !== 1'b1) fail("cold wake without track");
      if (!wake_is_cold && track !== bias_ok) fail("warm wake with track before the timer");
    end
  end
  always @(posedge track) begin
    track_edges = 0;
    if (!wake_is_cold && !bias_ok && !sel_race && awake_edges != ReconnectEdges)
      fail($sformatf("timer reclosed S1 at clock edge %0d, not %0d", awake_edges,
                     ReconnectEdges));
  end
  // Once linked, S1 stays closed until sleep or reset, whatever BIAS_OK does
  always @(negedge track)
    if (run && track_edges >= LinkEdges) fail("S1 opened while awake");
  always @(negedge run) awake_edges = 0;

  // Pins that follow the others at once
  always @(en, rst_n, sel, bias_ok, run, track, s200, s50, msel, ready, slew) begin
    #0.05;
    if (run !== (en & rst_n)) fail("run is not en & rst_n");
    if (!run && track !== 1'b0) fail("track in sleep");
    if (ready !== (run & track & (s200 ^ s50) & (s50 == sel))) fail("ready");
    if (run && {s200, s50} == 2'b00) fail("no feedback switch on");
    if (run && !(s200 & s50) && msel !== s50) fail("msel differs from the bank");
    if (sel_race || entry_race) begin
      if (slew !== 1'b0 && slew !== run) fail("slew");
    end else if (slew !== (run & wake_changed)) begin
      fail(wake_changed ? "slew not high from run until the sleep" : "slew on a cold or warm wake");
    end
  end

  // In sleep and reset the bank and MSEL follow SEL, one feedback switch on
  always @(run, sel, s200, s50, msel) begin
    #(LoadDelay);
    if (!run && {s200, s50, msel} !== {~sel, sel, sel}) fail("bank does not follow SEL in sleep");
  end

  // Make before break: msel moves at the make, both switches on for the whole overlap, and
  // only after SEL moved awake (none after a wake into another setting)
  wire both = s200 & s50;
  always @(msel) begin
    #0.05;
    if (run && !sel_race && !(s200 & s50)) fail("msel moved outside a make");
  end
  always @(posedge both) begin
    both_edges = 0;
    if (run) begin
      makes++;
      if (!changed_awake) fail("both switches on with no change awake");
    end
  end
  always @(negedge both)
    if (run && both_edges < OverlapCycles)
      fail($sformatf("both switches on for %0d clock edges only", both_edges));

  // Gated clocks: no high or low phase shorter than CLK's; a pulse cut by the reset reaches
  // only flip-flops held in it
  realtime awake_moved = -1.0, busy_moved = -1.0;
  always @(dut.clock_awake) begin
    if (rst_n && awake_moved >= 0 && $realtime - awake_moved < PulseShortest)
      fail($sformatf("clock_awake pulse of %.2f ns", $realtime - awake_moved));
    awake_moved = $realtime;
  end
  always @(dut.clock_busy) begin
    if (rst_n && busy_moved >= 0 && $realtime - busy_moved < PulseShortest)
      fail($sformatf("clock_busy pulse of %.2f ns", $realtime - busy_moved));
    busy_moved = $realtime;
  end

  // Clock gating: no gated clock edge and no flop change in sleep
  int sleep_edges = 0, sleep_toggles = 0, busy_edges = 0, busy_before, makes_before;
  realtime sleep_since = 0;
  always @(negedge run) sleep_since = $realtime;
  // an edge from CLK at the very moment of sleep still belongs to the wake (the routed gate
  // delays it by its delay cell)
  wire #0.5 run_late = run;
  always @(posedge dut.clock_awake or posedge dut.clock_busy)
    if (!run && !run_late) sleep_edges++;
  always @(posedge dut.clock_busy) busy_edges++;
`ifdef ROUTED
  `include "routed_flops.svh"
`else
  wire [16:0] flops = {dut.awake_meta, dut.awake, dut.sel_meta, dut.sel_sync, dut.bias_meta,
                       dut.bias_sync, dut.cold, dut.linked, dut.reconnect, dut.overlap,
                       dut.entry_setting};
`endif
  // the bank's three follow SEL in sleep and are checked at the pins
  always @(flops) if (!run && rst_n && $realtime > sleep_since) sleep_toggles++;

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

  // EN rises a given time after a CLK rise (at once with CLK stopped), clear of its edges
  task automatic wake(input realtime after_rise = 5.0);
    if (clock_on) begin
      @(posedge clk);
      #(after_rise);
    end
    en = 1'b1;
  endtask

  // EN pulses of 0.2 to 30 ns, in CLK's high phase and in its low phase
  realtime glitches[5] = '{0.2, 1.0, 3.0, 10.0, 30.0};
  task automatic en_glitches(input logic level);
    foreach (glitches[i])
      for (realtime after_rise = 2.0; after_rise < 20.0; after_rise += 10.0) begin
        @(posedge clk);
        #(after_rise);
        en = level;
        #(glitches[i]);
        en = ~level;
        if (level) cycles(5);
        else begin
          cycles(ReconnectEdges + 4);
          expect_settled($sformatf("after an EN glitch of %.1f ns", glitches[i]));
        end
      end
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 0);
    // Reset asleep, clock running
    #1 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    #100;
    if ({run, track, s200, s50, msel, ready, slew} !== 7'b0010000) fail("state after reset");

    // Cold wake after reset
    wake();
    cycles(20);
    expect_settled("after the cold wake");

    // Sleep and warm wake with the clock running: the timer wins
    sleep_for(2000);
    bias_delay = 1500.0;
    wake();
    cycles(70);
    if (!track) fail("timer wake");
    expect_settled("after the timer wake");

    // Warm wake, EN in CLK's low phase; BIAS_OK first, then lost after the link
    sleep_for(1000);
    bias_delay = 300.0;
    wake(15.0);
    #500;
    if (!track) fail("BIAS_OK wake");
    bias_ok = 1'b0;
    cycles(10);
    expect_settled("with BIAS_OK lost after the link");
    bias_delay = 1300.0;

    // Warm wake with CLK stopped: BIAS_OK recloses S1
    sleep_for(1000);
    clock_on = 1'b0;
    #500 wake();
    #1000;
    if (track) fail("track before BIAS_OK with CLK stopped");
    #400;
    if (!track) fail("BIAS_OK wake with CLK stopped");
    expect_settled("after the BIAS_OK wake");
    clock_on = 1'b1;
    cycles(10);

    // Setting changed in sleep, CLK running: the bank follows at once, the wake recloses S1
    // on the timer with slew high until the next sleep, and no overlap runs
    sleep_for(500);
    makes_before = makes;
    sel = 1'b1;
    #500 wake();
    #0.1;
    if (!slew || track) fail("no slew at a wake into 50 Ohm");
    cycles(ReconnectEdges + 4);
    expect_settled("at 50 Ohm after a wake into it");
    if (!slew) fail("slew fell before the sleep");
    if (makes != makes_before) fail("overlap on a setting changed in sleep");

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

    // Setting changed in sleep and back: warm wake (no slew, the timer), with CLK running and
    // stopped
    sleep_for(300);
    sel = 1'b0;
    #300 sel = 1'b1;
    #300 wake();
    cycles(70);
    expect_settled("after a warm wake at 50 Ohm");
    sleep_for(300);
    clock_on = 1'b0;
    sel = 1'b0;
    #300 sel = 1'b1;
    #300 wake();
    #1400;
    if (!track) fail("BIAS_OK wake after a change and back with CLK stopped");
    expect_settled("after a change and back with CLK stopped");
    clock_on = 1'b1;
    cycles(10);

    // EN glitches: high ones in sleep, low ones awake
    sleep_for(500);
    en_glitches(1'b1);
    wake();
    cycles(70);
    expect_settled("after EN glitches in sleep");
    en_glitches(1'b0);

    // SEL at the edges of its window around EN's rise (10 ns before: a wake into the new
    // setting; after: warm, then a change awake), and at EN's rise itself, where either wake
    // is right
    sleep_for(300);
    @(posedge clk);
    #5 sel = ~sel;
    #10 en = 1'b1;
    cycles(ReconnectEdges + 4);
    expect_settled("with SEL 10 ns before EN");
    sleep_for(300);
    @(posedge clk);
    #5 en = 1'b1;
    #10 sel = ~sel;
    cycles(ReconnectEdges + 4);
    expect_settled("with SEL 10 ns after EN");
    for (realtime after_rise = 5.0; after_rise < 20.0; after_rise += 10.0) begin
      sleep_for(300);
      @(posedge clk);
      #(after_rise);
      sel_race = 1'b1;
      en = 1'b1;
      sel = ~sel;
      cycles(ReconnectEdges + SettleEdges);
      sel_race = 1'b0;
      expect_settled("with SEL moving at EN's rise");
    end

    // Setting changed in sleep, CLK stopped: the bank follows at once, BIAS_OK recloses S1
    // with slew high until the next sleep, and no overlap runs when the clock returns. Then a warm wake
    // with CLK stopped throughout: the record is the setting the wake took, not the clock's.
    sleep_for(500);
    clock_on = 1'b0;
    makes_before = makes;
    sel = ~sel;
    #500 wake();
    #1000;
    if (track || ready) fail("track before BIAS_OK into another setting, CLK stopped");
    if (!slew) fail("no slew into another setting, CLK stopped");
    #400;
    if (!track) fail("BIAS_OK wake into another setting, CLK stopped");
    expect_settled("after a wake into another setting, CLK stopped");
    sleep_for(500);
    #500 wake();
    #1400;
    expect_settled("after a warm wake, CLK stopped throughout");
    clock_on = 1'b1;
    cycles(SettleEdges);
    expect_settled("after the clock returned");
    if (makes != makes_before) fail("overlap after a wake into another setting");

    // Slow clock (10 MHz): BIAS_OK wins over the 6 us timer
    sleep_for(1000);
    period = 100.0;
    bias_delay = 1200.0;
    #200 wake();
    #1250;
    if (!track) fail("BIAS_OK wake at 10 MHz");
    cycles(SettleEdges);
    expect_settled("at 10 MHz");
    period = 20.0;

    // Reset while awake, released awake: cold wake at once
    #50 rst_n = 1'b0;
    #100;
    if (run || track || ready || slew || {s200, s50, msel} !== {~sel, sel, sel})
      fail("reset while awake");
    sel = 1'b1;
    #50 rst_n = 1'b1;
    cycles(SettleEdges);
    expect_settled("after reset released awake");

    // Reset in the middle of the overlap (a change to 200 Ohm) and of the reconnect count
    sel = 1'b0;
    cycles(4);
    if (!(s200 & s50)) fail("no overlap to reset in");
    #3 rst_n = 1'b0;
    #50;
    if (run || track || ready || slew || {s200, s50, msel} !== {~sel, sel, sel})
      fail("reset in the overlap");
    sel = 1'b1;
    #50 rst_n = 1'b1;
    cycles(SettleEdges);
    expect_settled("after a reset in the overlap");
    cycles(10);
    sleep_for(500);
    bias_delay = 3000.0;
    wake();
    cycles(30);
    if (track) fail("no reconnect count to reset in");
    #3 rst_n = 1'b0;
    #50 rst_n = 1'b1;
    #0.1;
    if (!track) fail("cold wake after a reset in the count");
    cycles(SettleEdges);
    expect_settled("after a reset in the count");
    bias_delay = 1300.0;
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
