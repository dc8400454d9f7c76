LucidEcho wake into a setting changed during the sleep: a cold wake
* SEL changes 20 us into the sleep, and the source with it: 200 to 50 Ohm with CLK at 50 MHz (a)
* and stopped (b), 50 to 200 Ohm with CLK at 50 MHz (c) and stopped (d). 50 us after the wake.
.param tone=10m t_tone=14u t_sleep=20u t_wake=70u t_end=120u t_clock=15u t_change=40u
.param rs_before_a=200 rs_after_a=50 sel_before_a=0 sel_after_a=1 clk_a=1 clk_period_a=20n
.param rs_before_b=200 rs_after_b=50 sel_before_b=0 sel_after_b=1 clk_b=0 clk_period_b=20n
.param rs_before_c=50 rs_after_c=200 sel_before_c=1 sel_after_c=0 clk_c=1 clk_period_c=20n
.param rs_before_d=50 rs_after_d=200 sel_before_d=1 sel_after_d=0 clk_d=0 clk_period_d=20n
.include ../benches/wake/wake_units.sp
.end
