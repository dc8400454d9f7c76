`timescale 1ns/1ps
// Unknown and random inputs, then an asynchronous reset: every output must be known in
// reset and on every clock of the 300 cycles after it, in each of 20 trials. In reset the
// bank and MSEL follow SEL, so they are unknown only while SEL is.
module le_ctrl_reset_tb;

  logic clk, rst_n, en, sel, bias_ok;
  logic run, track, s200, s50, msel, ready, slew;

  le_ctrl dut (.*);

  int unknowns = 0;
  int seed = 7;

  task automatic check(input string when);
    logic sel_known;
    sel_known = (^sel) !== 1'bx;
    if ((^{run, track, ready, slew}) === 1'bx || (sel_known && (^{s200, s50, msel}) === 1'bx))
    begin
      unknowns++;
      $display("%t: unknown output %s (run %b track %b s200 %b s50 %b msel %b ready %b slew %b)",
               $realtime, when, run, track, s200, s50, msel, ready, slew);
    end
  endtask

  function automatic logic pick();
    case ($urandom(seed) % 4)
      0: return 1'b0;
      1: return 1'b1;
      2: return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  initial begin
    $timeformat(-9, 2, " ns", 0);
    repeat (20) begin
      // Inputs unknown or random, the clock too
      repeat (50 + $urandom(seed) % 50) begin
        {clk, rst_n, en, sel, bias_ok} = {pick(), pick(), pick(), pick(), pick()};
        #(1 + $urandom(seed) % 10);
      end
      // Reset with the other inputs still unknown
      rst_n = 1'b0;
      repeat (20) begin
        {clk, en, sel, bias_ok} = {pick(), pick(), pick(), pick()};
        #5 check("in reset");
      end
      // Known inputs, release, clock at 50 MHz
      {en, sel, bias_ok} = {1'($urandom(seed)), 1'($urandom(seed)), 1'($urandom(seed))};
      clk = 1'b0;
      #10 rst_n = 1'b1;
      #1 check("at the release");
      repeat (300) begin
        #10 clk = 1'b1;
        #1 check("after the release");
        #9 clk = 1'b0;
        if ($urandom(seed) % 50 == 0) en = ~en;
        if ($urandom(seed) % 80 == 0) sel = ~sel;
        bias_ok = en & ($urandom(seed) % 4 != 0 ? bias_ok | ($urandom(seed) % 30 == 0) : bias_ok);
      end
    end
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
