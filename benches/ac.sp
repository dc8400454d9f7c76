LucidEcho ac: gain from the pin, flatness and S11 in both settings
* Gain is v(out)/v(pin) into 2 pF || 5 kOhm. Flatness (the largest deviation from the 5 MHz
* gain over 1 to 20 MHz, both ends included) and S11 come from meas.flat and meas.s11 on the
* raw files.
* For the datasheet, a last run returns the 5 kOhm load to ground instead of the quiescent
* level (gain_200_gnd_return_db): the cost of a DC load off Vq.
.include ../design/spice/le_analog.sp
.include fixture.sp
.include static_controls.sp
.param sel50=0 rground=1e12

vsupply vdd 0 {vdd}
vground vss 0 0
vsource src 0 dc 0 ac 1
xfixture src drv pin out vdds vdd vss load_return vss le_fixture_core rs={200-150*sel50}
creturn load_return vss 10u
rground load_return vss {rground}
xdut pin out vdd vss vdds run run_b wide_b track track_b s200 s50 msel bias_ok le_analog

.control
ac dec 40 1e6 20e6
let gain = db(v(out)/v(pin))
meas ac gain_200_db find gain at=5e6
write ac_200.raw v(src) v(drv) v(pin) v(out)

alterparam sel50=1
reset
ac dec 40 1e6 20e6
let gain = db(v(out)/v(pin))
meas ac gain_50_db find gain at=5e6
write ac_50.raw v(src) v(drv) v(pin) v(out)

alterparam sel50=0
alterparam rground=1m
reset
ac dec 40 1e6 20e6
let gain = db(v(out)/v(pin))
meas ac gain_200_gnd_return_db find gain at=5e6
.endc
.end
