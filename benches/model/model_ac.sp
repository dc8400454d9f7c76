LucidEcho model bench: the model's operating point, gain and input impedance
* Run by model/fit.py in the corner's run folder, with the corner's fitted card.
.include $SIGNOFF_HEADER
.include $SIGNOFF_DIR/model_card.spice
.include ../fixture.sp
.param sel50=0

vsupply vdd 0 {vdd}
vground vss 0 0
vsource src 0 dc 0 ac 1
xfixture src drv pin out vdds vdd vss le_fixture rs={200-150*sel50}
* VDDS is no pin of the model: the bypass rests at 0 V
rvdds vdds 0 1meg
vsense pin in dc 0
nmodel in out vdd vss en sel lucidecho_fit
venable en_level 0 {vdd}
renable en_level en 100
vselect sel_level 0 {vdd*sel50}
rselect sel_level sel 100

.control
op
let quiescent_200_v = v(out)
let pin_200_v = v(pin)
let supply_200_ma = -1000*i(vsupply)
print quiescent_200_v pin_200_v supply_200_ma
ac dec 20 100e3 200e6
write model_ac_200.raw v(src) v(drv) v(pin) v(out)
write model_port_200.raw v(pin) v(out) i(vsense)

alterparam sel50=1
reset
op
let quiescent_50_v = v(out)
let pin_50_v = v(pin)
let supply_50_ma = -1000*i(vsupply)
print quiescent_50_v pin_50_v supply_50_ma
ac dec 20 100e3 200e6
write model_ac_50.raw v(src) v(drv) v(pin) v(out)
write model_port_50.raw v(pin) v(out) i(vsense)
.endc
.end
