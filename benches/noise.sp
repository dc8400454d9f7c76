LucidEcho noise: noise figure at 5 MHz from 200 Ohm and from 50 Ohm
* .noise referred to the source; meas.nf takes the source at 290 K.
* KLU stays off here: it breaks .noise.
.include ../design/spice/le_analog.sp
.include fixture.sp
.include static_controls.sp
.param sel50=0

vsupply vdd 0 {vdd}
vground vss 0 0
vsource src 0 dc 0 ac 1
xfixture src drv pin out vdds vdd vss le_fixture rs={200-150*sel50}
xdut pin out vdd vss vdds run run_b wide_b track track_b s200 s50 msel bias_ok le_analog

.control
noise v(out) vsource dec 20 1e6 20e6
setplot noise1
write noise_200.raw inoise_spectrum onoise_spectrum

alterparam sel50=1
reset
noise v(out) vsource dec 20 1e6 20e6
setplot noise3
write noise_50.raw inoise_spectrum onoise_spectrum
.endc
.end
