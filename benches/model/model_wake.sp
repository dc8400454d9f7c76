LucidEcho model bench: the model's wake, both settings
* Run by model/fit.py in the corner's run folder, with the corner's fitted card.
.include $SIGNOFF_HEADER
.include $SIGNOFF_DIR/model_card.spice
.include ../fixture.sp
.include wake_enable.sp
.param sel50=0

vsupply vdd 0 {vdd}
vground vss 0 0
vsource src 0 dc 0 sin(0 2m 5e6)
xfixture src drv pin out vdds vdd vss le_fixture rs={200-150*sel50}
* VDDS is no pin of the model: the bypass rests at 0 V
rvdds vdds 0 1meg
nmodel pin out vdd vss en sel lucidecho_fit
vselect sel_level 0 {vdd*sel50}
rselect sel_level sel 100

.control
save v(en) v(pin) v(out) i(vsupply)
tran 0.1n $&wake_stop_s 0 4.9n
if time[length(time) - 1] < wake_stop_s*0.999
  echo "model_wake: the 200 Ohm transient ended early"
  quit 1
end
write model_wake.raw v(en) v(pin) v(out)
meas tran supply_sleep_200 avg i(vsupply) from=$&asleep_from_s to=$&asleep_to_s
let sleep_200_ua = -1e6*supply_sleep_200
print sleep_200_ua

alterparam sel50=1
reset
tran 0.1n $&wake_stop_s 0 4.9n
if time[length(time) - 1] < wake_stop_s*0.999
  echo "model_wake: the 50 Ohm transient ended early"
  quit 1
end
write model_wake_50.raw v(en) v(pin) v(out)
meas tran supply_sleep_50 avg i(vsupply) from=$&asleep_from_s to=$&asleep_to_s
let sleep_50_ua = -1e6*supply_sleep_50
print sleep_50_ua
.endc
.end
