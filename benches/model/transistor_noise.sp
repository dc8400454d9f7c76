LucidEcho model bench: the transistors' noise density, both settings
* Run by model/fit.py in the corner's run folder. Each setting from 200 and 50 Ohm, which the
* noise fit reads, and from 100 Ohm, which it does not. From 1 to 25 MHz: the amplifier's
* band and the 20 MHz point. The source resistor is altered within a setting, which keeps
* the operating point. KLU stays off: it breaks .noise.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../../design/spice/le_analog.sp
.include ../fixture.sp
.include ../static_controls.sp
.param sel50=0 rsrc=200

vsupply vdd 0 {vdd}
vground vss 0 0
vsource src 0 dc 0 ac 1
xfixture src drv pin out vdds vdd vss le_fixture rs={rsrc}
xdut pin out vdd vss vdds run run_b wide_b track track_b s200 s50 msel bias_ok le_analog

.control
noise v(out) vsource dec 10 1e6 30e6
setplot noise1
write transistor_noise_200_200.raw inoise_spectrum onoise_spectrum

alter @r.xfixture.xcore.rsource[resistance] = 50
noise v(out) vsource dec 10 1e6 30e6
setplot noise3
write transistor_noise_200_50.raw inoise_spectrum onoise_spectrum

alter @r.xfixture.xcore.rsource[resistance] = 100
noise v(out) vsource dec 10 1e6 30e6
setplot noise5
write transistor_noise_200_100.raw inoise_spectrum onoise_spectrum

alterparam sel50=1
alterparam rsrc=50
reset
noise v(out) vsource dec 10 1e6 30e6
setplot noise7
write transistor_noise_50_50.raw inoise_spectrum onoise_spectrum

alter @r.xfixture.xcore.rsource[resistance] = 200
noise v(out) vsource dec 10 1e6 30e6
setplot noise9
write transistor_noise_50_200.raw inoise_spectrum onoise_spectrum

alter @r.xfixture.xcore.rsource[resistance] = 100
noise v(out) vsource dec 10 1e6 30e6
setplot noise11
write transistor_noise_50_100.raw inoise_spectrum onoise_spectrum
.endc
.end
