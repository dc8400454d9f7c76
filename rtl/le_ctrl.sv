`timescale 1ns/1ps
// Controller of the LucidEcho amplifier. EN switches the power path (run) and opens the hold
// switch (track) without the clock. In sleep and reset the bank and MSEL follow SEL at once,
// loaded through their flip-flops' set and clear; awake, a change turns the new feedback
// switch on and the old one off four cycles later. The hold switch recloses with run after a
// reset, otherwise when a 60-cycle reconnect timer (1.2 us at 50 MHz) runs out or BIAS_OK
// rises. On a wake into a setting other than the one at the sleep's entry, slew is high until
// the next sleep. The clock is gated off in sleep and once awake and settled.
module le_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic sel,
    input  logic bias_ok,
    output logic run,
    output logic track,
    output logic s200,
    output logic s50,
    output logic msel,
    output logic ready,
    output logic slew
);

  localparam int ReconnectCycles = 60;  // 1.2 us at the 50 MHz maximum
  localparam int OverlapCycles = 4;     // both feedback switches on

  logic clock_awake;                    // runs while awake
  logic clock_busy;                     // runs while awake and not settled
  logic busy;
  logic awake_meta, awake;              // wake synchroniser
  logic sel_meta, sel_sync;
  logic bias_meta, bias_sync;
  logic cold;                           // from reset to the first clocked wake
  logic wake_cold;                      // this wake recloses the hold switch at once
  logic changed;                        // this wake is into another setting
  logic linked;                         // hold switch reclosed
  logic [5:0] reconnect;
  logic [1:0] overlap;                  // cycles since the make
  logic both;                           // both feedback switches on
  logic single;                         // one switch on, msel its setting
  logic load;                           // bank follows SEL (sleep and reset)
  logic entry_setting;                  // msel at the sleep's entry
  logic msel_next, s200_next, s50_next;
  logic reset_n;                        // rst_n to the flip-flops
  logic start_n;                        // low before time zero's inputs settle
  logic wake_n;                         // low in sleep and reset

`ifdef SYNTHESIS
  assign reset_n = rst_n;
  assign start_n = 1'b1;
`else
  // d_cosim sets the inputs before time zero, so a reset held from the start makes no edge:
  // reset_n starts high and takes rst_n after 1 ps, and the bank's load starts low.
  logic power_up = 1'b1;
  initial #0.001 power_up = 1'b0;
  assign reset_n = rst_n | power_up;
  assign start_n = ~power_up;
`endif

  assign run = en & rst_n;
  assign wake_n = en & reset_n;

  // The bank's load and the record of the setting at the sleep's entry
  le_ctrl_sleep_entry entry (
      .run(run), .msel(msel), .reset_n(reset_n), .start_n(start_n), .load(load),
      .setting(entry_setting));

  // Transparent in sleep, frozen by the wake, which may come with the clock stopped. In sleep
  // msel is SEL, so a change and change back within one sleep is a warm wake.
  always_latch
    if (!run) wake_cold = cold;
  always_latch
    if (!run) changed = ~cold & (msel ^ entry_setting);

  assign track = run & (linked | wake_cold | bias_ok);
  assign both = s200 & s50;
  assign single = (s200 ^ s50) & ~(s50 ^ msel);
  assign ready = track & single & ~(sel ^ msel);
  assign slew = run & changed;

  assign busy = ~awake | ~linked | cold | ~single | (sel_sync ^ msel);

  // In sleep only gate_awake sees CLK, through one AND whose output stands still; gate_busy
  // hangs on its output.
  le_ctrl_sleep_gate gate_awake (
      .clk(clk), .enable(run), .reset_n(reset_n), .gated(clock_awake));
  le_ctrl_clock_gate gate_busy (.clk(clock_awake), .enable(busy), .gated(clock_busy));

  // Sleep is the reset of the wake state; its release is synchronised by awake.
  always_ff @(posedge clock_busy or negedge wake_n)
    if (!wake_n) {awake, awake_meta} <= 2'b00;
    else {awake, awake_meta} <= {awake_meta, 1'b1};

  always_ff @(posedge clock_busy or negedge wake_n)
    if (!wake_n) {bias_sync, bias_meta} <= 2'b00;
    else {bias_sync, bias_meta} <= {bias_meta, bias_ok};

  always_ff @(posedge clock_busy or negedge wake_n)
    if (!wake_n) begin
      reconnect <= '0;
      linked <= 1'b0;
    end else if (awake) begin
      // past the link the count is never read
      reconnect <= reconnect + 6'd1;
      if (wake_cold || bias_sync || reconnect == 6'(ReconnectCycles - 1)) linked <= 1'b1;
    end

  always_ff @(posedge clock_busy or negedge reset_n)
    if (!reset_n) cold <= 1'b1;
    else if (awake) cold <= 1'b0;

  always_ff @(posedge clock_awake or negedge reset_n)
    if (!reset_n) {sel_sync, sel_meta} <= 2'b00;
    else {sel_sync, sel_meta} <= {sel_meta, sel};

  // Make before break; a change during the overlap waits for the break. The overlap is
  // counted while both switches are on and wraps to zero at the break; a sleep clears it.
  // SEL moving at EN's rise, against its setup or hold, may leave the loaded bank in any
  // state, none on included: any bank but a single switch matching msel is remade.
  always_comb begin
    msel_next = msel;
    s200_next = s200;
    s50_next = s50;
    if (awake) begin
      if (both) begin
        if (overlap == 2'(OverlapCycles - 1)) begin
          s200_next = ~msel;
          s50_next = msel;
        end
      end else if (sel_sync != msel || !single) begin
        msel_next = sel_sync;
        s200_next = 1'b1;
        s50_next = 1'b1;
      end
    end
  end

  always_ff @(posedge clock_busy or negedge wake_n)
    if (!wake_n) overlap <= '0;
    else if (awake && both) overlap <= overlap + 2'd1;

  // The bank's flip-flops: while `load` is high their set or clear holds them at SEL's
  // setting, so the bank follows SEL without a clock and keeps the setting on the wake. The
  // kit's only flip-flop with both is the scan cell sg13g2_sdfbbp_1, its scan input off.
`ifdef SYNTHESIS
  sg13g2_sdfbbp_1 bank_msel (
      .Q(msel), .Q_N(), .CLK(clock_busy), .D(msel_next), .SCD(1'b0), .SCE(1'b0),
      .SET_B(~(load & sel)), .RESET_B(~(load & ~sel)));
  sg13g2_sdfbbp_1 bank_s200 (
      .Q(s200), .Q_N(), .CLK(clock_busy), .D(s200_next), .SCD(1'b0), .SCE(1'b0),
      .SET_B(~(load & ~sel)), .RESET_B(~(load & sel)));
  sg13g2_sdfbbp_1 bank_s50 (
      .Q(s50), .Q_N(), .CLK(clock_busy), .D(s50_next), .SCD(1'b0), .SCE(1'b0),
      .SET_B(~(load & sel)), .RESET_B(~(load & ~sel)));
`else
  logic load_high, load_low;
  assign load_high = load & sel;
  assign load_low = load & ~sel;
  always_ff @(posedge clock_busy or posedge load_high or posedge load_low)
    if (load) {msel, s200, s50} <= {sel, ~sel, sel};
    else {msel, s200, s50} <= {msel_next, s200_next, s50_next};
`endif

endmodule

// Sleep's entry: `setting` takes msel as RUN falls (a flip-flop on RUN's fall, so nothing
// moves at the wake), and the bank's load rises a delay cell later and falls with RUN. The
// delay keeps msel still for the record's hold time: without it the load would move msel at
// the same edge, and the record would take either setting.
module le_ctrl_sleep_entry (
    input  logic run,
    input  logic msel,
    input  logic reset_n,
    input  logic start_n,
    output logic load,
    output logic setting
);
`ifdef SYNTHESIS
  logic asleep, asleep_late;
  sg13g2_inv_1 fall (.Y(asleep), .A(run));
  sg13g2_dfrbpq_1 record (.Q(setting), .CLK(asleep), .D(msel), .RESET_B(reset_n));
  sg13g2_dlygate4sd3_1 hold (.X(asleep_late), .A(asleep));
  sg13g2_and2_1 after (.X(load), .A(asleep), .B(asleep_late));
`else
  // without the delay: the record's nonblocking assignment reads msel before the load moves it
  assign load = ~run & start_n;
  always_ff @(negedge run or negedge reset_n)
    if (!reset_n) setting <= 1'b0;
    else setting <= msel;
`endif
endmodule

// Integrated clock gate: the kit's sg13g2_lgcp_1 in synthesis, its function otherwise.
module le_ctrl_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);
`ifdef SYNTHESIS
  sg13g2_lgcp_1 gate (.GCLK(gated), .CLK(clk), .GATE(enable));
`else
  logic enable_held;
  always_latch
    if (!clk) enable_held = enable;
  assign gated = clk & enable_held;
`endif
endmodule

// Clock gate on CLK whose inner nodes stand still in sleep. Only the AND `early` sees CLK, and
// its output is held low once the enable and the held enable are low. The latch opens only
// while `early` and its delayed copy `late` are both low, and the output is the held enable
// ANDed with `late`, so the held enable settles before the output can rise (as in a
// two-phase clock). A NOR of CLK as the latch's gate, without the delay, let an EN edge up
// to 80 ps before CLK's rise make a runt of 0.4 V (ff_hot). In sleep `early` stands still, so
// on a wake it shows CLK's phase only after `wake` and `front` have switched: the window waits
// for idle through a delay cell, else an EN rise in CLK's high phase opened the latch for that
// time and cut a runt from the rest of the high phase. The reset clears the held enable,
// which would otherwise stay unknown in zero-delay simulation until the first wake; a pulse
// that it cuts short reaches only flip-flops held in the same reset.
module le_ctrl_sleep_gate (
    input  logic clk,
    input  logic enable,
    input  logic reset_n,
    output logic gated
);
  logic enable_held;
`ifdef SYNTHESIS
  logic idle, idle_late, active, early, late, open;
  sg13g2_nor2_1 rest (.Y(idle), .A(enable), .B(enable_held));
  sg13g2_inv_1 wake (.Y(active), .A(idle));
  sg13g2_and2_1 front (.X(early), .A(active), .B(clk));      // CLK on the ground-side NMOS
  sg13g2_dlygate4sd1_1 spacer (.X(late), .A(early));          // covers the latch's closing
  sg13g2_dlygate4sd3_1 settle (.X(idle_late), .A(idle));      // early valid before the latch opens
  sg13g2_nor3_1 window (.Y(open), .A(early), .B(late), .C(idle_late));
  sg13g2_dlhrq_1 hold (.Q(enable_held), .D(enable), .GATE(open), .RESET_B(reset_n));
  sg13g2_and2_1 gate (.X(gated), .A(enable_held), .B(late));
`else
  // The same function: the latch's extra shut state changes nothing, since it holds the
  // enable, and the delay moves both edges alike
  always_latch
    if (!reset_n) enable_held = 1'b0;
    else if (!clk) enable_held = enable;
  assign gated = clk & enable_held;
`endif
endmodule
