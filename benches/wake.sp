LucidEcho wake: enable edge to gain within 0.5 dB of the gain before a 50 us sleep
* Four amplifiers with their controllers in one run, each setting from its own source:
* 200 Ohm with CLK at 50 MHz (a) and stopped (b), 50 Ohm with CLK at 50 MHz (c) and stopped (d);
* the clocked units see CLK at the sleep's entry and from 5 us before the wake.
* A 10 mV tone at the source (5 mV at the pin); meas.wake reads each unit's wake.
.param tone=10m t_tone=14u t_sleep=20u t_wake=70u t_end=80u t_clock=15u t_change=40u
.param rs_before_a=200 rs_after_a=200 sel_before_a=0 sel_after_a=0 clk_a=1 clk_period_a=20n
.param rs_before_b=200 rs_after_b=200 sel_before_b=0 sel_after_b=0 clk_b=0 clk_period_b=20n
.param rs_before_c=50 rs_after_c=50 sel_before_c=1 sel_after_c=1 clk_c=1 clk_period_c=20n
.param rs_before_d=50 rs_after_d=50 sel_before_d=1 sel_after_d=1 clk_d=0 clk_period_d=20n
.include wake/wake_units.sp

.control
* each setting: the worse of its two clock cases
let pair = vector(2)
let pair[0] = abs(q_a_mv)
let pair[1] = abs(q_b_mv)
let q_200_mv = vecmax(pair)
let pair[0] = abs(q_c_mv)
let pair[1] = abs(q_d_mv)
let q_50_mv = vecmax(pair)
let pair[0] = abs(gain_gap_a_db)
let pair[1] = abs(gain_gap_b_db)
let gain_gap_200_db = vecmax(pair)
let pair[0] = abs(gain_gap_c_db)
let pair[1] = abs(gain_gap_d_db)
let gain_gap_50_db = vecmax(pair)
let pair[0] = abs(vdds_drift_a_mv)
let pair[1] = abs(vdds_drift_b_mv)
let vdds_drift_200_mv = vecmax(pair)
let pair[0] = abs(vdds_drift_c_mv)
let pair[1] = abs(vdds_drift_d_mv)
let vdds_drift_50_mv = vecmax(pair)
let pair[0] = abs(g_reconnect_a_mv)
let pair[1] = abs(g_reconnect_b_mv)
let g_reconnect_200_mv = vecmax(pair)
let pair[0] = abs(g_reconnect_c_mv)
let pair[1] = abs(g_reconnect_d_mv)
let g_reconnect_50_mv = vecmax(pair)
let pair[0] = abs(out_kick_a_mv)
let pair[1] = abs(out_kick_b_mv)
let out_kick_200_mv = vecmax(pair)
let pair[0] = abs(out_kick_c_mv)
let pair[1] = abs(out_kick_d_mv)
let out_kick_50_mv = vecmax(pair)
print q_200_mv q_50_mv gain_gap_200_db gain_gap_50_db vdds_drift_200_mv vdds_drift_50_mv
print g_reconnect_200_mv g_reconnect_50_mv out_kick_200_mv out_kick_50_mv
.endc
.end
