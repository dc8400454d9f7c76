LucidEcho model bench: the transistors' noise density, both settings
* Run by model/fit.py in the corner's run folder. From 100 kHz, below the inverter's 1/f
* corner. KLU stays off: it breaks .noise.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../../design/spice/le_analog.sp
.include ../fixture.sp
.include ../static_controls.sp
.param sel50=0

vsupply vdd 0 {vdd}
vground vss 0 0
vsource src 0 dc 0 ac 1
xfixture src drv pin out vdds vdd vss le_fixture rs={200-150*sel50}
xdut pin out vdd vss vdds run run_b wide_b track track_b s200 s50 msel bias_ok le_analog

.control
noise v(out) vsource dec 20 100e3 200e6
setplot noise1
write transistor_noise_200.raw inoise_spectrum onoise_spectrum

alterparam sel50=1
reset
noise v(out) vsource dec 20 100e3 200e6
setplot noise3
write transistor_noise_50.raw inoise_spectrum onoise_spectrum
.endc
.end
