LucidEcho wake: enable edge to gain within 0.5 dB of its final value, after a 50 us sleep
* Six amplifiers with their controllers in one run, each setting from its own source:
* 200 Ohm with CLK at 50 MHz (a) and stopped (b), 50 Ohm with CLK at 50 MHz (c) and stopped (d),
* and SEL changed in the sleep with the source: 50 to 200 Ohm (e) and 200 to 50 Ohm (f).
* 10 mV of 5 MHz tone at the source; meas.wake reads each unit's wake.
.param tone=10m t_stop_1=6u t_stop_2=9u t_tone=10u t_sleep=14u t_wake=64u t_end=73u
.param t_clock=9u t_change=34u
.param rs_before_a=200 rs_after_a=200 sel_before_a=0 sel_after_a=0 clk_a=1 clk_period_a=20n
.param rs_before_b=200 rs_after_b=200 sel_before_b=0 sel_after_b=0 clk_b=0 clk_period_b=20n
.param rs_before_c=50 rs_after_c=50 sel_before_c=1 sel_after_c=1 clk_c=1 clk_period_c=20n
.param rs_before_d=50 rs_after_d=50 sel_before_d=1 sel_after_d=1 clk_d=0 clk_period_d=20n
.param rs_before_e=50 rs_after_e=200 sel_before_e=1 sel_after_e=0 clk_e=1 clk_period_e=20n
.param rs_before_f=200 rs_after_f=50 sel_before_f=0 sel_after_f=1 clk_f=1 clk_period_f=20n
.include wake/wake_units.sp

.control
* each figure over the units it belongs to: the setting slept in, or woken into
let group = vector(3)
let group[0] = abs(q_a_mv)
let group[1] = abs(q_b_mv)
let group[2] = abs(q_f_mv)
let q_200_mv = vecmax(group)
let group = vector(3)
let group[0] = abs(q_c_mv)
let group[1] = abs(q_d_mv)
let group[2] = abs(q_e_mv)
let q_50_mv = vecmax(group)
let group = vector(3)
let group[0] = abs(gain_gap_a_db)
let group[1] = abs(gain_gap_b_db)
let group[2] = abs(gain_gap_f_db)
let gain_gap_200_db = vecmax(group)
let group = vector(3)
let group[0] = abs(gain_gap_c_db)
let group[1] = abs(gain_gap_d_db)
let group[2] = abs(gain_gap_e_db)
let gain_gap_50_db = vecmax(group)
let group = vector(3)
let group[0] = abs(vdds_drift_a_mv)
let group[1] = abs(vdds_drift_b_mv)
let group[2] = abs(vdds_drift_f_mv)
let vdds_drift_200_mv = vecmax(group)
let group = vector(3)
let group[0] = abs(vdds_drift_c_mv)
let group[1] = abs(vdds_drift_d_mv)
let group[2] = abs(vdds_drift_e_mv)
let vdds_drift_50_mv = vecmax(group)
let group = vector(2)
let group[0] = abs(g_reconnect_a_mv)
let group[1] = abs(g_reconnect_b_mv)
let g_reconnect_200_mv = vecmax(group)
let group = vector(2)
let group[0] = abs(g_reconnect_c_mv)
let group[1] = abs(g_reconnect_d_mv)
let g_reconnect_50_mv = vecmax(group)
let group = vector(3)
let group[0] = abs(out_kick_a_mv)
let group[1] = abs(out_kick_b_mv)
let group[2] = abs(out_kick_e_mv)
let out_kick_200_mv = vecmax(group)
let group = vector(3)
let group[0] = abs(out_kick_c_mv)
let group[1] = abs(out_kick_d_mv)
let group[2] = abs(out_kick_f_mv)
let out_kick_50_mv = vecmax(group)
* a wake into a changed setting: G moves onto the new setting's level, and VDDS 2 us after EN
let g_change_200_mv = g_reconnect_e_mv
let g_change_50_mv = g_reconnect_f_mv
let vdds_change_200_mv = vdds_gap_e_mv
let vdds_change_50_mv = vdds_gap_f_mv
* the bank after the wake into a changed setting: 1 when it is in the new setting
let bank_change_200 = s200_on_e * (1 - s50_on_e) * (1 - msel_on_e)
let bank_change_50 = (1 - s200_on_f) * s50_on_f * msel_on_f
print q_200_mv q_50_mv gain_gap_200_db gain_gap_50_db vdds_drift_200_mv vdds_drift_50_mv
print g_reconnect_200_mv g_reconnect_50_mv out_kick_200_mv out_kick_50_mv
print g_change_200_mv g_change_50_mv vdds_change_200_mv vdds_change_50_mv bank_change_200 bank_change_50
.endc
.end
