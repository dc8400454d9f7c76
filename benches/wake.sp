LucidEcho wake: enable edge to gain within 0.5 dB of the gain before sleep, 50 us of sleep
* lucidecho with its controller (RTL through d_cosim), three sleeps of 50 us in one run,
* because d_cosim can't restart: 200 Ohm, 200 Ohm again with CLK stopped, and 50 Ohm after
* a setting change while awake. A 5 MHz tone runs from 32 us; the source stays 200 Ohm, as
* the gain from the pin does not depend on it. CLK runs at 50 MHz around each clocked sleep
* and the setting change, and is stopped elsewhere to keep the time steps long.
*
* Quiescent start: the off-chip capacitors (100 nF coupling, 100 nF VDDS bypass) and the
* load's return must sit where the awake circuit rests, or their time constants (up to some
* 250 us through RF) outlast the record. Two static copies of le_analog (awake, one a
* setting, own supply, the small-signal benches' fixture) rest at that state from their
* operating point, and carry the same tone. d_cosim allows one analysis a run, so the
* transient itself stops 10 us after each wake into a setting and steps the DC sources at
* the far ends of the source, the bypass and the load so that the pin, VDDS and the return
* land on the copy's levels with no current in the capacitors (the source's level is the
* pin's target less the coupling capacitor's voltage); 15 us later it steps them once more
* onto the amplifier's own output level.
*
* Figures: the wake times (meas.wake); before each sleep, the gain from the tone against the
* copy's over the same 5 periods (gain_gap, dB; 1 mV at the pin is small-signal) and the
* quiescent offsets |pin - out| and |out - return| (q, mV); over each sleep, from 1 us after
* its entry to its end, the drift of G, VDDS and IN (mV), with G's entry step apart; VDDS's
* change over the 5 us before each sleep.
.include ../design/spice/le_analog.sp
.include ../design/spice/lucidecho.sp
.include ../design/spice/le_ctrl_cosim.sp
.include fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vsupply vdd 0 {vdd}
vground vss 0 0
vsource src src_level dc 0 sin(0 2m 5e6 32u)
vsource_level src_level 0 dc 0
vreturn return 0 dc {0.2*vdd}
vbypass bypass 0 dc 0
xfixture src drv pin out vdds vdd vss return bypass le_fixture_core rs=200
xdut pin out vdd vss vdds en sel clk rst_n ready lucidecho
.ic v(vdds)=0.64

* In reset nearly every node floats, and at ss_cold the operating point failed; 100 GOhm
* from each node to ground (5 pA on the held gate) lets it converge.
.option rshunt=1e11

* quiescent references: le_analog with static controls in each setting, on their own
* supply, each with the same tone
vsupply_ref vdd_ref 0 {vdd}
vref_source src_ref 0 dc 0 sin(0 2m 5e6 32u)
xref200_fixture src_ref drv_ref200 pin_ref200 out_ref200 vdds_ref200 vdd_ref 0 le_fixture rs=200
xref200 pin_ref200 out_ref200 vdd_ref 0 vdds_ref200 on200 off200 on200 on200 off200 on200 off200 off200 bias_ok_ref200 le_analog
xref50_fixture src_ref drv_ref50 pin_ref50 out_ref50 vdds_ref50 vdd_ref 0 le_fixture rs=200
xref50 pin_ref50 out_ref50 vdd_ref 0 vdds_ref50 on50 off50 off50 on50 off50 off50 on50 on50 bias_ok_ref50 le_analog
* control bits through 100 Ohm, as a logic cell's output
von on_level 0 {vdd}
voff off_level 0 0
ron200 on_level on200 100
roff200 off_level off200 100
ron50 on_level on50 100
roff50 off_level off50 100

* pins: 1 ns edges through 50 Ohm
vclock_setup clk_setup 0 pulse(0 {vdd} 10n 1n 1n 9n 20n 100)
vclock_200 clk_200 clk_setup pulse(0 {vdd} 38u 1n 1n 9n 20n 3100)
vclock_change clk_change clk_200 pulse(0 {vdd} 172u 1n 1n 9n 20n 500)
vclock clk_src clk_change pulse(0 {vdd} 228u 1n 1n 9n 20n)
rclock clk_src clk 50
vreset rst_src 0 pwl(0 0 200n 0 201n {vdd})
rreset rst_src rst_n 50
venable en_src 0 pwl(0 {vdd} 40u {vdd} 40.001u 0 90u 0 90.001u {vdd}
+ 110u {vdd} 110.001u 0 160u 0 160.001u {vdd} 230u {vdd} 230.001u 0 280u 0 280.001u {vdd})
renable en_src en 50
vselect sel_src 0 pwl(0 0 175u 0 175.001u {vdd})
rselect sel_src sel 50

.control
* stops: onto the copy's levels, then onto the amplifier's own output
save v(en) v(pin) v(out) v(vdds) v(drv) v(xdut.xanalog.g)
save v(pin_ref200) v(out_ref200) v(vdds_ref200) v(pin_ref50) v(out_ref50) v(vdds_ref50)
let stops = vector(4)
let stops[0] = 10u
let stops[1] = 25u
let stops[2] = 185u
let stops[3] = 200u
let shift_bypass = 0
let returns = vector(4)
let k = 0
let next = stops[0]
stop when time > $&next
tran 2n 290u 0 10n
while k < 4
  let last = length(time) - 1
  let coupling_now = v(pin)[last] - v(drv)[last]
  let out_now = v(out)[last]
  let vdds_now = v(vdds)[last]
  if k = 0
    let source_level = v(pin_ref200)[last] - coupling_now
    let shift_bypass = shift_bypass + v(vdds_ref200)[last] - vdds_now
    let return_level = v(out_ref200)[last]
  end
  if k = 2
    let source_level = v(pin_ref50)[last] - coupling_now
    let shift_bypass = shift_bypass + v(vdds_ref50)[last] - vdds_now
    let return_level = v(out_ref50)[last]
  end
  if floor(k/2)*2 < k
    let source_level = out_now - coupling_now
    let return_level = out_now
  end
  alter vsource_level dc = $&source_level
  alter vbypass dc = $&shift_bypass
  alter vreturn dc = $&return_level
  let returns[k] = return_level
  delete all
  let k = k + 1
  if k < 4
    let next = stops[k]
    stop when time > $&next
  end
  resume
end
if time[length(time) - 1] < 289.9u
  echo "wake: the transient ended early"
  quit 1
end
write wake.raw v(en) v(pin) v(out)

* before each sleep: gain against the copy's, and the quiescent offsets. Each gain is the
* tone's amplitude at the output over that at the pin, from sine and cosine sums over 5
* whole periods of the record resampled every 2 ns (ngspice's meas rms over the raw steps
* read 0.2 to 1.4 dB off).
let sleep_at = vector(3)
let sleep_at[0] = 40u
let sleep_at[1] = 110u
let sleep_at[2] = 230u
set tranplot = $curplot
linearize v(pin) v(out) v(pin_ref200) v(out_ref200) v(pin_ref50) v(out_ref50)
set evenplot = $curplot
let sine = sin(2*pi*5e6*time)
let cosine = cos(2*pi*5e6*time)
let tone_gain = vector(6)
let j = 0
while j < 3
  let first = floor(({$tranplot}.sleep_at[j] - 1.2u)/2n + 0.5)
  let last = first + 499
  let s_in = sine[first,last]
  let c_in = cosine[first,last]
  let pin_part = v(pin)[first,last]
  let out_part = v(out)[first,last]
  if j < 2
    let pin_copy = v(pin_ref200)[first,last]
    let out_copy = v(out_ref200)[first,last]
  else
    let pin_copy = v(pin_ref50)[first,last]
    let out_copy = v(out_ref50)[first,last]
  end
  let a_pin = sqrt(mean(pin_part*s_in)^2 + mean(pin_part*c_in)^2)
  let a_out = sqrt(mean(out_part*s_in)^2 + mean(out_part*c_in)^2)
  let a_pin_copy = sqrt(mean(pin_copy*s_in)^2 + mean(pin_copy*c_in)^2)
  let a_out_copy = sqrt(mean(out_copy*s_in)^2 + mean(out_copy*c_in)^2)
  let tone_gain[2*j] = db(a_out/a_pin)
  let tone_gain[2*j + 1] = db(a_out_copy/a_pin_copy)
  let j = j + 1
end
setplot $tranplot
let vq_200_v = v(out_ref200)[length(time) - 1]
let vq_50_v = v(out_ref50)[length(time) - 1]
print vq_200_v vq_50_v
let gap = vector(3)
let gains = vector(3)
let gains_ref = vector(3)
let offset = vector(3)
let g_step = vector(3)
let g_drift = vector(3)
let vdds_drift = vector(3)
let in_drift = vector(3)
let vdds_slope = vector(3)
let j = 0
while j < 3
  let entry = sleep_at[j]
  let t_from = entry - 1.2u
  let t_to = entry - 0.2u
  meas tran pin_avg avg v(pin) from=$&t_from to=$&t_to
  meas tran out_avg avg v(out) from=$&t_from to=$&t_to
  let gain_tran = {$evenplot}.tone_gain[2*j]
  let gain_ref = {$evenplot}.tone_gain[2*j + 1]
  let gap[j] = abs(gain_tran - gain_ref)
  let gains[j] = gain_tran
  let gains_ref[j] = gain_ref
  let offset[j] = 1000*abs(pin_avg - out_avg)
  let load_offset = 1000*abs(out_avg - returns[1 + 2*floor(j/2)])
  if load_offset > offset[j]
    let offset[j] = load_offset
  end
  let early = entry - 5u
  let before = entry - 0.01u
  let settled = entry + 1u
  let finish = entry + 49.99u
  meas tran g_before find v(xdut.xanalog.g) at=$&before
  meas tran g_settled find v(xdut.xanalog.g) at=$&settled
  meas tran g_end find v(xdut.xanalog.g) at=$&finish
  meas tran vdds_early find v(vdds) at=$&early
  meas tran vdds_before find v(vdds) at=$&before
  meas tran vdds_settled find v(vdds) at=$&settled
  meas tran vdds_end find v(vdds) at=$&finish
  meas tran in_settled find v(pin) at=$&settled
  meas tran in_end find v(pin) at=$&finish
  let g_step[j] = 1000*abs(g_settled - g_before)
  let g_drift[j] = 1000*abs(g_end - g_settled)
  let vdds_drift[j] = 1000*abs(vdds_end - vdds_settled)
  let in_drift[j] = 1000*abs(in_end - in_settled)
  let vdds_slope[j] = 1000*abs(vdds_before - vdds_early)
  let j = j + 1
end
let gain_gap_200_db = gap[0]
if gap[1] > gap[0]
  let gain_gap_200_db = gap[1]
end
let gain_gap_50_db = gap[2]
let q_200_mv = offset[0]
if offset[1] > offset[0]
  let q_200_mv = offset[1]
end
let q_50_mv = offset[2]
let g_step_200_mv = g_step[0]
let g_step_50_mv = g_step[2]
let g_drift_200_mv = g_drift[0]
let g_drift_noclk_mv = g_drift[1]
let g_drift_50_mv = g_drift[2]
let g_drift_mv = vecmax(g_drift)
let vdds_drift_200_mv = vdds_drift[0]
let vdds_drift_noclk_mv = vdds_drift[1]
let vdds_drift_50_mv = vdds_drift[2]
let in_drift_200_mv = in_drift[0]
let in_drift_50_mv = in_drift[2]
let vdds_slope_200_mv = vdds_slope[0]
let vdds_slope_50_mv = vdds_slope[2]
let gain_before_200_db = gains[0]
let gain_before_noclk_db = gains[1]
let gain_before_50_db = gains[2]
let gain_copy_200_db = gains_ref[0]
let gain_copy_50_db = gains_ref[2]
print gain_before_200_db gain_before_noclk_db gain_before_50_db gain_copy_200_db gain_copy_50_db
print gain_gap_200_db gain_gap_50_db q_200_mv q_50_mv
print g_step_200_mv g_step_50_mv g_drift_200_mv g_drift_noclk_mv g_drift_50_mv g_drift_mv
print vdds_drift_200_mv vdds_drift_noclk_mv vdds_drift_50_mv in_drift_200_mv in_drift_50_mv
print vdds_slope_200_mv vdds_slope_50_mv
.endc
.end
