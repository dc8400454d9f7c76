LucidEcho model bench: the transistors' tone stepped in amplitude, both settings at 5 MHz, the 200 Ohm one at 10 MHz
* Run by model/fit.py in the corner's run folder, which reads the steps' amplitudes from the
* record.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../../design/spice/le_analog.sp
.include ../fixture.sp
.include ../static_controls.sp
.include tone_source.sp
.param sel50=0

vsupply vdd 0 {vdd}
vground vss 0 0
xfixture src drv pin out vdds vdd vss le_fixture rs={200-150*sel50}
xdut pin out vdd vss vdds run run_b wide_b track track_b s200 s50 msel bias_ok le_analog

.control
print tone_hz tone_step_s tone_steps
save v(src) v(pin) v(out)
tran 0.1n $&tone_stop_s 0 $&tone_limit_s
if time[length(time) - 1] < tone_stop_s*0.999
  echo "transistor_tone: the 200 Ohm transient at 5 MHz ended early"
  quit 1
end
write transistor_tone_200.raw v(src) v(pin) v(out)

alterparam sel50=1
reset
tran 0.1n $&tone_stop_s 0 $&tone_limit_s
if time[length(time) - 1] < tone_stop_s*0.999
  echo "transistor_tone: the 50 Ohm transient at 5 MHz ended early"
  quit 1
end
write transistor_tone_50.raw v(src) v(pin) v(out)

* 10 MHz from the 5 MHz run's fifth step to the same top step
alterparam sel50=0
alterparam tone=10e6
alterparam steps=12
alterparam first=6.84m
reset
let tone10_hz = tone_hz
let tone10_step_s = tone_step_s
let tone10_steps = tone_steps
print tone10_hz tone10_step_s tone10_steps
tran 0.1n $&tone_stop_s 0 $&tone_limit_s
if time[length(time) - 1] < tone_stop_s*0.999
  echo "transistor_tone: the 200 Ohm transient at 10 MHz ended early"
  quit 1
end
write transistor_tone10_200.raw v(src) v(pin) v(out)
.endc
.end
