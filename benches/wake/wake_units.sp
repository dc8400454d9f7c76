* Six amplifiers through one 50 us sleep: the circuit and its figures
* The including deck sets the tone (at the source, from t_tone, after the stops below), the
* times t_stop_1, t_stop_2, t_sleep, t_wake, t_end, t_clock and t_change, and for each unit u (a to f): rs_before_u and rs_after_u (source, Ohm),
* sel_before_u and sel_after_u (SEL, changed at t_change), clk_u (1: CLK runs from t_clock at
* clk_period_u, from 5 us after the sleep's entry to 5 us before the wake stopped; 0: stopped
* after the setup burst).
.include ../../design/spice/le_analog.sp
.include ../../design/spice/lucidecho.sp
.include le_ctrl_units.sp
.include ../fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.csparam vdd={vdd} t_sleep={t_sleep} t_wake={t_wake} t_end={t_end} t_change={t_change}
.csparam t_stop_1={t_stop_1} t_stop_2={t_stop_2}
.csparam sel_before_a={sel_before_a} sel_before_b={sel_before_b} sel_before_c={sel_before_c}
.csparam sel_before_d={sel_before_d} sel_before_e={sel_before_e} sel_before_f={sel_before_f}
.csparam sel_after_a={sel_after_a} sel_after_b={sel_after_b} sel_after_c={sel_after_c}
.csparam sel_after_d={sel_after_d} sel_after_e={sel_after_e} sel_after_f={sel_after_f}
.csparam rs_after_a={rs_after_a} rs_after_b={rs_after_b} rs_after_c={rs_after_c}
.csparam rs_after_d={rs_after_d} rs_after_e={rs_after_e} rs_after_f={rs_after_f}

vsupply vdd 0 {vdd}
vground vss 0 0

* In reset nearly every node floats; 100 GOhm from each node to ground lets the operating
* point converge at ss_cold (5 pA on the held gate).
.option rshunt=1e11

* shared pins: reset, enable; 1 ns edges through 50 Ohm
vreset rst_src 0 pwl(0 0 200n 0 201n {vdd})
rreset rst_src rst_n 50
venable en_src 0 pwl(0 {vdd} {t_sleep} {vdd} {t_sleep+1n} 0 {t_wake} 0 {t_wake+1n} {vdd})
renable en_src en 50
vclock_setup clk_setup 0 pulse(0 {vdd} 10n 1n 1n 9n 20n 100)

* the units: source and fixture from their far-end DC sources, SEL and CLK through 50 Ohm
.subckt wake_unit level bypass return en rst_n clk_setup vdd vss pin out vdds run track s200 s50
+ msel bias_ok clk sel rs=200 sel_before=0 sel_after=0 clk_on=1 clk_period=20n
vtone src level dc 0 sin(0 {tone} 5e6 {t_tone})
xfixture src drv pin out vdds vdd vss return bypass le_fixture_core rs={rs}
xcore pin out vdd vss vdds run track s200 s50 msel bias_ok lucidecho_core
* CLK around the sleep's entry and from 5 us before the wake; its edges set the time steps
vclock_entry clk_entry clk_setup pulse(0 {vdd*clk_on} {t_clock} 1n 1n {clk_period/2-1n} {clk_period}
+ {floor((t_sleep+5u-t_clock)/clk_period)})
vclock_wake clk_src clk_entry pulse(0 {vdd*clk_on} {t_wake-5u} 1n 1n {clk_period/2-1n} {clk_period})
rclock clk_src clk 50
vselect sel_src 0 pwl(0 {vdd*sel_before} {t_change} {vdd*sel_before} {t_change+1n} {vdd*sel_after})
rselect sel_src sel 50
.ends wake_unit

vlevel_a level_a 0 dc 0
vbypass_a bypass_a 0 dc 0
vreturn_a return_a 0 dc {0.2*vdd}
xu_a level_a bypass_a return_a en rst_n clk_setup vdd vss pin_a out_a vdds_a run_a track_a
+ s200_a s50_a msel_a bias_ok_a clk_a sel_a wake_unit rs={rs_before_a}
+ sel_before={sel_before_a} sel_after={sel_after_a} clk_on={clk_a} clk_period={clk_period_a}
vlevel_b level_b 0 dc 0
vbypass_b bypass_b 0 dc 0
vreturn_b return_b 0 dc {0.2*vdd}
xu_b level_b bypass_b return_b en rst_n clk_setup vdd vss pin_b out_b vdds_b run_b track_b
+ s200_b s50_b msel_b bias_ok_b clk_b sel_b wake_unit rs={rs_before_b}
+ sel_before={sel_before_b} sel_after={sel_after_b} clk_on={clk_b} clk_period={clk_period_b}
vlevel_c level_c 0 dc 0
vbypass_c bypass_c 0 dc 0
vreturn_c return_c 0 dc {0.2*vdd}
xu_c level_c bypass_c return_c en rst_n clk_setup vdd vss pin_c out_c vdds_c run_c track_c
+ s200_c s50_c msel_c bias_ok_c clk_c sel_c wake_unit rs={rs_before_c}
+ sel_before={sel_before_c} sel_after={sel_after_c} clk_on={clk_c} clk_period={clk_period_c}
vlevel_d level_d 0 dc 0
vbypass_d bypass_d 0 dc 0
vreturn_d return_d 0 dc {0.2*vdd}
xu_d level_d bypass_d return_d en rst_n clk_setup vdd vss pin_d out_d vdds_d run_d track_d
+ s200_d s50_d msel_d bias_ok_d clk_d sel_d wake_unit rs={rs_before_d}
+ sel_before={sel_before_d} sel_after={sel_after_d} clk_on={clk_d} clk_period={clk_period_d}
vlevel_e level_e 0 dc 0
vbypass_e bypass_e 0 dc 0
vreturn_e return_e 0 dc {0.2*vdd}
xu_e level_e bypass_e return_e en rst_n clk_setup vdd vss pin_e out_e vdds_e run_e track_e
+ s200_e s50_e msel_e bias_ok_e clk_e sel_e wake_unit rs={rs_before_e}
+ sel_before={sel_before_e} sel_after={sel_after_e} clk_on={clk_e} clk_period={clk_period_e}
vlevel_f level_f 0 dc 0
vbypass_f bypass_f 0 dc 0
vreturn_f return_f 0 dc {0.2*vdd}
xu_f level_f bypass_f return_f en rst_n clk_setup vdd vss pin_f out_f vdds_f run_f track_f
+ s200_f s50_f msel_f bias_ok_f clk_f sel_f wake_unit rs={rs_before_f}
+ sel_before={sel_before_f} sel_after={sel_after_f} clk_on={clk_f} clk_period={clk_period_f}

xcontrol clk_a rst_n en sel_a bias_ok_a run_a track_a s200_a s50_a msel_a ready_a
+ clk_b rst_n en sel_b bias_ok_b run_b track_b s200_b s50_b msel_b ready_b
+ clk_c rst_n en sel_c bias_ok_c run_c track_c s200_c s50_c msel_c ready_c
+ clk_d rst_n en sel_d bias_ok_d run_d track_d s200_d s50_d msel_d ready_d
+ clk_e rst_n en sel_e bias_ok_e run_e track_e s200_e s50_e msel_e ready_e
+ clk_f rst_n en sel_f bias_ok_f run_f track_f s200_f s50_f msel_f ready_f vdd vss le_ctrl_units

* quiescent references: le_analog awake with static controls, one a setting, each from its
* own source and with the same tone
vsupply_ref vdd_ref 0 {vdd}
vtone_ref src_ref 0 dc 0 sin(0 {tone} 5e6 {t_tone})
xref200_fixture src_ref drv_ref200 pin_ref200 out_ref200 vdds_ref200 vdd_ref 0 le_fixture rs=200
xref200 pin_ref200 out_ref200 vdd_ref 0 vdds_ref200 on200 off200 on200 on200 off200 on200 off200
+ off200 bias_ok_ref200 le_analog
xref50_fixture src_ref drv_ref50 pin_ref50 out_ref50 vdds_ref50 vdd_ref 0 le_fixture rs=50
xref50 pin_ref50 out_ref50 vdd_ref 0 vdds_ref50 on50 off50 off50 on50 off50 off50 on50 on50
+ bias_ok_ref50 le_analog
von on_level 0 {vdd}
voff off_level 0 0
ron200 on_level on200 100
roff200 off_level off200 100
ron50 on_level on50 100
roff50 off_level off50 100

.control
foreach u a b c d e f
  save v(pin_{$u}) v(out_{$u}) v(xu_{$u}.drv) v(vdds_{$u}) v(xu_{$u}.xcore.track) v(xu_{$u}.xcore.xanalog.g)
  save v(s200_{$u}) v(s50_{$u}) v(msel_{$u})
end
save v(en)
save v(pin_ref200) v(out_ref200) v(vdds_ref200) v(pin_ref50) v(out_ref50) v(vdds_ref50)

* Quiescent start: at t_stop_1 the far ends of source, bypass and load return step so that the
* pin, VDDS and the return land on the copy's levels with no current in the off-chip
* capacitors; at t_stop_2 they step once more onto each amplifier's own output level. The tone
* starts after these stops, which read instantaneous levels. A stop
* at t_change puts each unit's source after the setting change in place.
* Vectors indexed by a variable misread inside these loops: each unit's values are named.
let stops = vector(3)
let stops[0] = t_stop_1
let stops[1] = t_stop_2
let stops[2] = t_change + 0.5u
foreach u a b c d e f
  let bypass_{$u} = 0
  let return_{$u} = 0
end
let k = 0
let next = stops[0]
stop when time > $&next
tran 2n $&t_end 0 9.9n
while k < 3
  let last = length(time) - 1
  foreach u a b c d e f
    if k < 2
      let setting = sel_before_{$u}
      if setting = 0
        let pin_target = v(pin_ref200)[last]
        let vdds_target = v(vdds_ref200)[last]
        let out_target = v(out_ref200)[last]
      else
        let pin_target = v(pin_ref50)[last]
        let vdds_target = v(vdds_ref50)[last]
        let out_target = v(out_ref50)[last]
      end
      if k = 1
        let pin_target = v(out_{$u})[last]
        let vdds_target = v(vdds_{$u})[last]
        let out_target = v(out_{$u})[last]
      end
      let source_level = pin_target - v(pin_{$u})[last] + v(xu_{$u}.drv)[last]
      let bypass_{$u} = bypass_{$u} + vdds_target - v(vdds_{$u})[last]
      let shift = bypass_{$u}
      let return_{$u} = out_target
      alter vlevel_{$u} dc = $&source_level
      alter vbypass_{$u} dc = $&shift
      alter vreturn_{$u} dc = $&out_target
    else
      let resistance = rs_after_{$u}
      alter r.xu_{$u}.xfixture.rsource = $&resistance
    end
  end
  delete all
  let k = k + 1
  if k < 3
    let next = stops[k]
    stop when time > $&next
  end
  resume
end
if time[length(time) - 1] < t_end - 0.01u
  echo "wake: the transient ended early"
  quit 1
end
write wake.raw v(en) v(pin_a) v(out_a) v(pin_b) v(out_b) v(pin_c) v(out_c) v(pin_d) v(out_d)
+ v(pin_e) v(out_e) v(pin_f) v(out_f) v(pin_ref200) v(out_ref200) v(pin_ref50) v(out_ref50)

* before the sleep: gain from the tone against the copy's over 5 periods (sine and cosine
* sums on a 2 ns grid); OUT less the copy's OUT, whose tone cancels, for the kick at EN
set tranplot = $curplot
linearize v(pin_a) v(out_a) v(pin_b) v(out_b) v(pin_c) v(out_c) v(pin_d) v(out_d) v(pin_e) v(out_e)
+ v(pin_f) v(out_f) v(pin_ref200) v(out_ref200) v(pin_ref50) v(out_ref50)
set evenplot = $curplot
let sine = sin(2*pi*5e6*time)
let cosine = cos(2*pi*5e6*time)
let first = floor((t_sleep - 1.2u)/2n + 0.5)
let last = first + 499
let kick_first = floor(t_wake/2n + 0.5)
let s_part = sine[first,last]
let c_part = cosine[first,last]
foreach u a b c d e f
  let setting = sel_before_{$u}
  if setting = 0
    let pin_copy = v(pin_ref200)[first,last]
    let out_copy = v(out_ref200)[first,last]
  else
    let pin_copy = v(pin_ref50)[first,last]
    let out_copy = v(out_ref50)[first,last]
  end
  let pin_part = v(pin_{$u})[first,last]
  let out_part = v(out_{$u})[first,last]
  let a_pin = sqrt(mean(pin_part*s_part)^2 + mean(pin_part*c_part)^2)
  let a_out = sqrt(mean(out_part*s_part)^2 + mean(out_part*c_part)^2)
  let a_pin_copy = sqrt(mean(pin_copy*s_part)^2 + mean(pin_copy*c_part)^2)
  let a_out_copy = sqrt(mean(out_copy*s_part)^2 + mean(out_copy*c_part)^2)
  let gain_before_{$u}_db = db(a_out/a_pin)
  let gain_copy_{$u}_db = db(a_out_copy/a_pin_copy)
  let setting = sel_after_{$u}
  if setting = 0
    let difference = v(out_{$u}) - v(out_ref200)
  else
    let difference = v(out_{$u}) - v(out_ref50)
  end
  let level_before = mean(difference[first,last])
  let kick_part = difference[kick_first,kick_first + 100] - level_before
  let out_kick_{$u}_mv = 1000*vecmax(abs(kick_part))
end
setplot $tranplot

* levels and drifts over the sleep; G across S1's closing: its largest move in the 5 us
* after TRACK rises, from its value just before
let t_from = t_sleep - 1.2u
let t_to = t_sleep - 0.2u
let settled = t_sleep + 1u
let finish = t_wake - 0.01u
let finish_awake = t_end - 0.05u
let awake_2us = t_wake + 2u
let half = vdd/2
foreach u a b c d e f
  meas tran pin_avg avg v(pin_{$u}) from=$&t_from to=$&t_to
  meas tran out_avg avg v(out_{$u}) from=$&t_from to=$&t_to
  let q_{$u}_mv = 1000*abs(pin_avg - out_avg)
  let load_return = return_{$u}
  if abs(out_avg - load_return) > abs(pin_avg - out_avg)
    let q_{$u}_mv = 1000*abs(out_avg - load_return)
  end
  let gain_gap_{$u}_db = abs({$evenplot}.gain_before_{$u}_db - {$evenplot}.gain_copy_{$u}_db)
  let gain_before_{$u}_db = {$evenplot}.gain_before_{$u}_db
  let out_kick_{$u}_mv = {$evenplot}.out_kick_{$u}_mv
  meas tran g_settled find v(xu_{$u}.xcore.xanalog.g) at=$&settled
  meas tran g_end find v(xu_{$u}.xcore.xanalog.g) at=$&finish
  meas tran vdds_settled find v(vdds_{$u}) at=$&settled
  meas tran vdds_end find v(vdds_{$u}) at=$&finish
  let g_drift_{$u}_mv = 1000*abs(g_end - g_settled)
  let vdds_drift_{$u}_mv = 1000*abs(vdds_end - vdds_settled)
  let track_rise = 0
  meas tran track_rise when v(xu_{$u}.xcore.track)=$&half rise=1 td=$&t_wake
  if track_rise < t_wake
    echo "wake: S1 never recloses in unit $u"
    let track_rise = t_end - 5u
  end
  let track_{$u}_us = (track_rise - t_wake)*1e6
  let closing = track_rise - 5n
  let after = track_rise + 5u
  meas tran g_closing find v(xu_{$u}.xcore.xanalog.g) at=$&closing
  meas tran g_high max v(xu_{$u}.xcore.xanalog.g) from=$&closing to=$&after
  meas tran g_low min v(xu_{$u}.xcore.xanalog.g) from=$&closing to=$&after
  let g_reconnect_{$u}_mv = 1000*(g_high - g_closing)
  if g_closing - g_low > g_high - g_closing
    let g_reconnect_{$u}_mv = 1000*(g_low - g_closing)
  end

  * bank after the wake, as logic levels; VDDS against the copy in the new setting 2 us
  * after EN
  foreach bit s200 s50 msel
    meas tran level find v({$bit}_{$u}) at=$&finish_awake
    let {$bit}_on_{$u} = level gt half
  end
  meas tran vdds_awake find v(vdds_{$u}) at=$&awake_2us
  let setting = sel_after_{$u}
  if setting = 0
    meas tran vdds_copy find v(vdds_ref200) at=$&awake_2us
  else
    meas tran vdds_copy find v(vdds_ref50) at=$&awake_2us
  end
  let vdds_gap_{$u}_mv = 1000*(vdds_awake - vdds_copy)
end
let drifts = vector(6)
let drifts[0] = g_drift_a_mv
let drifts[1] = g_drift_b_mv
let drifts[2] = g_drift_c_mv
let drifts[3] = g_drift_d_mv
let drifts[4] = g_drift_e_mv
let drifts[5] = g_drift_f_mv
let g_drift_mv = vecmax(drifts)
print gain_before_a_db gain_before_b_db gain_before_c_db gain_before_d_db gain_before_e_db gain_before_f_db
print q_a_mv q_b_mv q_c_mv q_d_mv q_e_mv q_f_mv
print gain_gap_a_db gain_gap_b_db gain_gap_c_db gain_gap_d_db gain_gap_e_db gain_gap_f_db
print g_drift_a_mv g_drift_b_mv g_drift_c_mv g_drift_d_mv g_drift_e_mv g_drift_f_mv g_drift_mv
print vdds_drift_a_mv vdds_drift_b_mv vdds_drift_c_mv vdds_drift_d_mv vdds_drift_e_mv vdds_drift_f_mv
print g_reconnect_a_mv g_reconnect_b_mv g_reconnect_c_mv g_reconnect_d_mv g_reconnect_e_mv g_reconnect_f_mv
print track_a_us track_b_us track_c_us track_d_us track_e_us track_f_us
print out_kick_a_mv out_kick_b_mv out_kick_c_mv out_kick_d_mv out_kick_e_mv out_kick_f_mv
print vdds_gap_a_mv vdds_gap_b_mv vdds_gap_c_mv vdds_gap_d_mv vdds_gap_e_mv vdds_gap_f_mv
print s200_on_a s50_on_a msel_on_a s200_on_b s50_on_b msel_on_b s200_on_c s50_on_c msel_on_c
print s200_on_d s50_on_d msel_on_d s200_on_e s50_on_e msel_on_e s200_on_f s50_on_f msel_on_f
.endc
