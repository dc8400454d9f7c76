LucidEcho model bench: the model's tone stepped in amplitude, both settings at 5 MHz, the 200 Ohm one at 10 MHz
* Run by model/fit.py in the corner's run folder, with the corner's fitted card.
.include $SIGNOFF_HEADER
.include $SIGNOFF_DIR/model_card.spice
.include ../fixture.sp
.include tone_source.sp
.param sel50=0

vsupply vdd 0 {vdd}
vground vss 0 0
xfixture src drv pin out vdds vdd vss le_fixture rs={200-150*sel50}
* VDDS is no pin of the model: the bypass rests at 0 V
rvdds vdds 0 1meg
nmodel pin out vdd vss en sel lucidecho_fit
venable en_level 0 {vdd}
renable en_level en 100
vselect sel_level 0 {vdd*sel50}
rselect sel_level sel 100

.control
save v(src) v(pin) v(out)
tran 0.1n $&tone_stop_s 0 $&tone_limit_s
if time[length(time) - 1] < tone_stop_s*0.999
  echo "model_tone: the 200 Ohm transient at 5 MHz ended early"
  quit 1
end
write model_tone_200.raw v(src) v(pin) v(out)

alterparam sel50=1
reset
tran 0.1n $&tone_stop_s 0 $&tone_limit_s
if time[length(time) - 1] < tone_stop_s*0.999
  echo "model_tone: the 50 Ohm transient at 5 MHz ended early"
  quit 1
end
write model_tone_50.raw v(src) v(pin) v(out)

* 10 MHz from the 5 MHz run's fifth step to the same top step
alterparam sel50=0
alterparam tone=10e6
alterparam steps=12
alterparam first=6.84m
reset
tran 0.1n $&tone_stop_s 0 $&tone_limit_s
if time[length(time) - 1] < tone_stop_s*0.999
  echo "model_tone: the 200 Ohm transient at 10 MHz ended early"
  quit 1
end
write model_tone10_200.raw v(src) v(pin) v(out)
.endc
.end
