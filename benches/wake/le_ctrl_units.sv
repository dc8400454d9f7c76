`timescale 1ns/1ps
// Six controllers in one image for the wake benches: d_cosim runs one Icarus image a run.
module le_ctrl_units (
    input  logic clk_a, rst_n_a, en_a, sel_a, bias_ok_a,
    input  logic clk_b, rst_n_b, en_b, sel_b, bias_ok_b,
    input  logic clk_c, rst_n_c, en_c, sel_c, bias_ok_c,
    input  logic clk_d, rst_n_d, en_d, sel_d, bias_ok_d,
    input  logic clk_e, rst_n_e, en_e, sel_e, bias_ok_e,
    input  logic clk_f, rst_n_f, en_f, sel_f, bias_ok_f,
    output logic run_a, track_a, s200_a, s50_a, msel_a, ready_a,
    output logic run_b, track_b, s200_b, s50_b, msel_b, ready_b,
    output logic run_c, track_c, s200_c, s50_c, msel_c, ready_c,
    output logic run_d, track_d, s200_d, s50_d, msel_d, ready_d,
    output logic run_e, track_e, s200_e, s50_e, msel_e, ready_e,
    output logic run_f, track_f, s200_f, s50_f, msel_f, ready_f
);
  le_ctrl unit_a (.clk(clk_a), .rst_n(rst_n_a), .en(en_a), .sel(sel_a), .bias_ok(bias_ok_a),
                  .run(run_a), .track(track_a), .s200(s200_a), .s50(s50_a), .msel(msel_a), .ready(ready_a));
  le_ctrl unit_b (.clk(clk_b), .rst_n(rst_n_b), .en(en_b), .sel(sel_b), .bias_ok(bias_ok_b),
                  .run(run_b), .track(track_b), .s200(s200_b), .s50(s50_b), .msel(msel_b), .ready(ready_b));
  le_ctrl unit_c (.clk(clk_c), .rst_n(rst_n_c), .en(en_c), .sel(sel_c), .bias_ok(bias_ok_c),
                  .run(run_c), .track(track_c), .s200(s200_c), .s50(s50_c), .msel(msel_c), .ready(ready_c));
  le_ctrl unit_d (.clk(clk_d), .rst_n(rst_n_d), .en(en_d), .sel(sel_d), .bias_ok(bias_ok_d),
                  .run(run_d), .track(track_d), .s200(s200_d), .s50(s50_d), .msel(msel_d), .ready(ready_d));
  le_ctrl unit_e (.clk(clk_e), .rst_n(rst_n_e), .en(en_e), .sel(sel_e), .bias_ok(bias_ok_e),
                  .run(run_e), .track(track_e), .s200(s200_e), .s50(s50_e), .msel(msel_e), .ready(ready_e));
  le_ctrl unit_f (.clk(clk_f), .rst_n(rst_n_f), .en(en_f), .sel(sel_f), .bias_ok(bias_ok_f),
                  .run(run_f), .track(track_f), .s200(s200_f), .s50(s50_f), .msel(msel_f), .ready(ready_f));
endmodule
