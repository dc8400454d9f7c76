LucidEcho model bench: the transistors' operating point, gain, input and output impedance
* Run by model/fit.py in the corner's run folder. A 0 V sense source between the fixture's
* pin and IN gives the current into the amplifier alone, without the ESD pair. The second ac
* run of each setting drives OUT with 1 A and the source off: with the first, it gives the
* output impedance with the pin held.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../../design/spice/le_analog.sp
.include ../fixture.sp
.include ../static_controls.sp
.param sel50=0

vsupply vdd 0 {vdd}
vground vss 0 0
vsource src 0 dc 0 ac 1
iinject 0 out dc 0 ac 0
xfixture src drv pin out vdds vdd vss le_fixture rs={200-150*sel50}
vsense pin in dc 0
xdut in out vdd vss vdds run run_b wide_b track track_b s200 s50 msel bias_ok le_analog

.control
set wr_singlescale
op
let quiescent_200_v = v(out)
let pin_200_v = v(pin)
let supply_200_ma = -1000*i(vsupply)
print quiescent_200_v pin_200_v supply_200_ma
ac dec 20 100e3 200e6
write transistor_ac_200.raw v(src) v(drv) v(pin) v(out)
write transistor_port_200.raw v(pin) v(out) i(vsense)
alter @vsource[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 100e3 200e6
write transistor_inject_200.raw v(pin) v(out)

alterparam sel50=1
reset
alter @vsource[acmag] = 1
alter @iinject[acmag] = 0
op
let quiescent_50_v = v(out)
let pin_50_v = v(pin)
let supply_50_ma = -1000*i(vsupply)
print quiescent_50_v pin_50_v supply_50_ma
ac dec 20 100e3 200e6
write transistor_ac_50.raw v(src) v(drv) v(pin) v(out)
write transistor_port_50.raw v(pin) v(out) i(vsense)
alter @vsource[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 100e3 200e6
write transistor_inject_50.raw v(pin) v(out)
.endc
.end
