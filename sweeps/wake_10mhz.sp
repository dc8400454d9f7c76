LucidEcho wake with CLK at 10 and 20 MHz: the reconnect timer outlasts BIAS_OK
* 200 Ohm at 10 MHz (a), 50 Ohm at 10 MHz (b), 200 Ohm at 20 MHz (c), 50 Ohm at 20 MHz (d),
* 200 Ohm at 40 MHz (e), 50 Ohm at 40 MHz (f)
.param tone=10m t_stop_1=6u t_stop_2=9u t_tone=10u t_sleep=14u t_wake=64u t_end=73u
.param t_clock=9u t_change=34u
.param rs_before_a=200 rs_after_a=200 sel_before_a=0 sel_after_a=0 clk_a=1 clk_period_a=100n
.param rs_before_b=50 rs_after_b=50 sel_before_b=1 sel_after_b=1 clk_b=1 clk_period_b=100n
.param rs_before_c=200 rs_after_c=200 sel_before_c=0 sel_after_c=0 clk_c=1 clk_period_c=50n
.param rs_before_d=50 rs_after_d=50 sel_before_d=1 sel_after_d=1 clk_d=1 clk_period_d=50n
.param rs_before_e=200 rs_after_e=200 sel_before_e=0 sel_after_e=0 clk_e=1 clk_period_e=25n
.param rs_before_f=50 rs_after_f=50 sel_before_f=1 sel_after_f=1 clk_f=1 clk_period_f=25n
.include ../benches/wake/wake_units.sp
.end
