LucidEcho model bench: the transistors' wake, both settings
* Run by model/fit.py in the corner's run folder. The transient starts awake from the
* operating point, so the coupling capacitor and the load's return sit at the quiescent
* level. The controls step through 100 Ohm as the controller sequences them: S1 (TRACK)
* opens at EN's fall and the power path (RUN, and WIDE_B in the 50 Ohm setting) 1 ns later,
* after lucidecho's delay cell; the power path closes 1 ns after EN's rise and S1 on the
* reconnect timer with CLK at its fastest, which model/fit.py writes (controller.spice) from
* the controller's RTL.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/controller.spice
.include ../../design/spice/le_analog.sp
.include ../fixture.sp
.include wake_enable.sp
.param sel50=0 delay=1n
.csparam reconnect_s={wake+reconnect}

vsupply vdd 0 {vdd}
vground vss 0 0
vsource src 0 dc 0 sin(0 2m 5e6)
xfixture src drv pin out vdds vdd vss le_fixture rs={200-150*sel50}
xdut pin out vdd vss vdds run run_b wide_b track track_b s200 s50 msel bias_ok le_analog

* power path
vrun run_level 0 pwl(0 {vdd} {sleep+delay} {vdd} {sleep+delay+edge} 0
+ {wake+delay} 0 {wake+delay+edge} {vdd})
rrun run_level run 100
vrun_b run_b_level 0 pwl(0 0 {sleep+delay} 0 {sleep+delay+edge} {vdd}
+ {wake+delay} {vdd} {wake+delay+edge} 0)
rrun_b run_b_level run_b 100
vwide_b wide_b_level 0 pwl(0 {vdd*(1-sel50)} {sleep+delay} {vdd*(1-sel50)} {sleep+delay+edge} {vdd}
+ {wake+delay} {vdd} {wake+delay+edge} {vdd*(1-sel50)})
rwide_b wide_b_level wide_b 100

* hold switch S1
vtrack track_level 0 pwl(0 {vdd} {sleep} {vdd} {sleep+edge} 0
+ {wake+reconnect} 0 {wake+reconnect+edge} {vdd})
rtrack track_level track 100
vtrack_b track_b_level 0 pwl(0 0 {sleep} 0 {sleep+edge} {vdd}
+ {wake+reconnect} {vdd} {wake+reconnect+edge} 0)
rtrack_b track_b_level track_b 100

* setting
vs200 s200_level 0 {vdd*(1-sel50)}
rs200 s200_level s200 100
vs50 s50_level 0 {vdd*sel50}
rs50 s50_level s50 100
vmsel msel_level 0 {vdd*sel50}
rmsel msel_level msel 100

.control
print reconnect_s
save v(en) v(pin) v(out) i(vsupply)
tran 0.1n $&wake_stop_s 0 4.9n
if time[length(time) - 1] < wake_stop_s*0.999
  echo "transistor_wake: the 200 Ohm transient ended early"
  quit 1
end
write transistor_wake.raw v(en) v(pin) v(out)
meas tran supply_sleep_200 avg i(vsupply) from=$&asleep_from_s to=$&asleep_to_s
let sleep_200_ua = -1e6*supply_sleep_200
print sleep_200_ua

alterparam sel50=1
reset
tran 0.1n $&wake_stop_s 0 4.9n
if time[length(time) - 1] < wake_stop_s*0.999
  echo "transistor_wake: the 50 Ohm transient ended early"
  quit 1
end
write transistor_wake_50.raw v(en) v(pin) v(out)
meas tran supply_sleep_50 avg i(vsupply) from=$&asleep_from_s to=$&asleep_to_s
let sleep_50_ua = -1e6*supply_sleep_50
print sleep_50_ua
.endc
.end
