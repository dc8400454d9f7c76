LucidEcho model bench: the model's noise density, both settings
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
nmodel pin out vdd vss en sel lucidecho_fit
venable en_level 0 {vdd}
renable en_level en 100
vselect sel_level 0 {vdd*sel50}
rselect sel_level sel 100

.control
noise v(out) vsource dec 20 100e3 200e6
setplot noise1
write model_noise_200.raw inoise_spectrum onoise_spectrum

alterparam sel50=1
reset
noise v(out) vsource dec 20 100e3 200e6
setplot noise3
write model_noise_50.raw inoise_spectrum onoise_spectrum
.endc
.end
