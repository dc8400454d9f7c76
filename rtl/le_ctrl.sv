`timescale 1ns/1ps
// Controller of the LucidEcho amplifier. EN switches the power path (run) and opens the hold
// switch (track) without the clock; on a warm wake the hold switch recloses when a 60-cycle
// reconnect timer (1.2 us at 50 MHz) runs out or BIAS_OK rises, and after a reset or a
// setting changed in sleep it recloses together with run. A setting change while awake turns
// the new feedback switch on and the old one off four cycles later; the clock is gated off in
// sleep and once awake and settled.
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
    output logic ready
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
  logic linked;                         // hold switch reclosed
  logic [5:0] reconnect;
  logic [1:0] overlap;                  // cycles since the make
  logic both;                           // both feedback switches on
  logic reset_n;                        // rst_n to the flip-flops
  logic wake_n;                         // low in sleep and reset

`ifdef SYNTHESIS
  assign reset_n = rst_n;
`else
  // d_cosim sets the inputs before time zero, so a reset held from the start makes no edge:
  // reset_n starts high and takes rst_n after 1 ps.
  logic power_up = 1'b1;
  initial #0.001 power_up = 1'b0;
  assign reset_n = rst_n | power_up;
`endif

  assign run = en & rst_n;
  assign wake_n = en & reset_n;

  // Transparent in sleep, frozen by the wake: the setting is compared with the pin because
  // the wake may come with the clock stopped.
  always_latch
    if (!run) wake_cold = cold | (sel ^ msel);

  assign track = run & (linked | wake_cold | bias_ok);
  assign both = s200 & s50;
  assign ready = track & ~both & ~(sel ^ msel);

  assign busy = ~awake | ~linked | cold | both | (sel_sync ^ msel);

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
  // counted while both switches are on and wraps to zero at the break.
  always_ff @(posedge clock_busy or negedge reset_n)
    if (!reset_n) begin
      s200 <= 1'b1;
      s50 <= 1'b0;
      msel <= 1'b0;
      overlap <= '0;
    end else if (awake) begin
      if (both) begin
        overlap <= overlap + 2'd1;
        if (overlap == 2'(OverlapCycles - 1)) begin
          s200 <= ~msel;
          s50 <= msel;
        end
      end else if (sel_sync != msel) begin
        msel <= sel_sync;
        s200 <= 1'b1;
        s50 <= 1'b1;
      end
    end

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
