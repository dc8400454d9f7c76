LucidEcho model bench: the model's noise density, both settings
* Run by model/fit.py in the corner's run folder, with the corner's card: each setting from
* 200, 50 and 100 Ohm, as the transistors.
.include $SIGNOFF_HEADER
.include $SIGNOFF_DIR/model_card.spice
.include ../fixture.sp
.param sel50=0 rsrc=200

vsupply vdd 0 {vdd}
vground vss 0 0
vsource src 0 dc 0 ac 1
xfixture src drv pin out vdds vdd vss le_fixture rs={rsrc}
* VDDS is no pin of the model: the bypass rests at 0 V
rvdds vdds 0 1meg
nmodel pin out vdd vss en sel lucidecho_fit
venable en_level 0 {vdd}
renable en_level en 100
vselect sel_level 0 {vdd*sel50}
rselect sel_level sel 100

.control
noise v(out) vsource dec 10 1e6 30e6
setplot noise1
write model_noise_200_200.raw inoise_spectrum onoise_spectrum

alter @r.xfixture.xcore.rsource[resistance] = 50
noise v(out) vsource dec 10 1e6 30e6
setplot noise3
write model_noise_200_50.raw inoise_spectrum onoise_spectrum

alter @r.xfixture.xcore.rsource[resistance] = 100
noise v(out) vsource dec 10 1e6 30e6
setplot noise5
write model_noise_200_100.raw inoise_spectrum onoise_spectrum

alterparam sel50=1
alterparam rsrc=50
reset
noise v(out) vsource dec 10 1e6 30e6
setplot noise7
write model_noise_50_50.raw inoise_spectrum onoise_spectrum

alter @r.xfixture.xcore.rsource[resistance] = 200
noise v(out) vsource dec 10 1e6 30e6
setplot noise9
write model_noise_50_200.raw inoise_spectrum onoise_spectrum

alter @r.xfixture.xcore.rsource[resistance] = 100
noise v(out) vsource dec 10 1e6 30e6
setplot noise11
write model_noise_50_100.raw inoise_spectrum onoise_spectrum
.endc
.end
