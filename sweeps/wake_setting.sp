LucidEcho wake into a setting changed during the sleep, every clock case
* SEL changes 20 us into the sleep, and the source with it: 200 to 50 Ohm with CLK stopped (a),
* at 10 MHz (c) and at 20 MHz (e); 50 to 200 Ohm with CLK stopped (b), at 10 MHz (d) and at
* 20 MHz (f). 50 us after the wake; CI's wake bench runs both directions at 50 MHz.
.param tone=10m t_stop_1=6u t_stop_2=9u t_tone=10u t_sleep=14u t_wake=64u t_end=114u
.param t_clock=9u t_change=34u
.param rs_before_a=200 rs_after_a=50 sel_before_a=0 sel_after_a=1 clk_a=0 clk_period_a=20n
.param rs_before_b=50 rs_after_b=200 sel_before_b=1 sel_after_b=0 clk_b=0 clk_period_b=20n
.param rs_before_c=200 rs_after_c=50 sel_before_c=0 sel_after_c=1 clk_c=1 clk_period_c=100n
.param rs_before_d=50 rs_after_d=200 sel_before_d=1 sel_after_d=0 clk_d=1 clk_period_d=100n
.param rs_before_e=200 rs_after_e=50 sel_before_e=0 sel_after_e=1 clk_e=1 clk_period_e=50n
.param rs_before_f=50 rs_after_f=200 sel_before_f=1 sel_after_f=0 clk_f=1 clk_period_f=50n
.include ../benches/wake/wake_units.sp
.end
