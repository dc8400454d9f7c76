LucidEcho sleep: supply current in sleep with CLK at 50 MHz, entered from the awake state
* Two lucidecho, one a setting (SEL low and high), each with the controller's gate-level
* netlist on the kit's standard cells and its own supply. The supplies ramp up in 0.5 us
* (started in reset at full supply, the gate-level operating point stopped the transient
* in its first picoseconds); RST_N rises at 0.6 us with EN high, a cold wake, and CLK runs
* for 30 cycles from 0.55 us (SEL high takes the 50 Ohm setting in a few). CLK then stops
* while each amplifier is brought to its quiescent state, runs at 50 MHz from 2 us, EN
* falls at 2.515 us (in the middle of CLK's low phase), and each VDD current is averaged
* over 3 to 4 us, 50 cycles of CLK, where it returns through the amplifier's ground. The
* VDDS pins and the sources carry no supply current.
*
* Quiescent start: the transient stops at 1.2 us and steps the DC sources at the far ends
* of each source, VDDS bypass and load so that VDDS lands on the replica's rail VDDR (where
* the loop puts it), the return on OUT, and the pin on OUT with no current in the coupling
* capacitor (the source's level is the target less the capacitor's voltage); at 1.8 us it
* does the same once more.
.include ../design/spice/le_analog.sp
.include ../design/spice/lucidecho.sp
.include ../build/rtl/le_ctrl_gates.spice
.include fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vclock clk_src 0 pulse(0 {vdd} 0.55u 1n 1n 9n 20n 30)
vclock_run clk_run clk_src pulse(0 {vdd} 2u 1n 1n 9n 20n)
rclock clk_run clk 50
vreset rst_src 0 pwl(0 0 0.6u 0 0.601u {vdd})
rreset rst_src rst_n 50
venable en_src 0 pwl(0 {vdd} 2.515u {vdd} 2.516u 0)
renable en_src en 50
vsel_low sel_low_src 0 0
rsel_low sel_low_src sel_low 50
vsel_high sel_high_src 0 {vdd}
rsel_high sel_high_src sel_high 50

* 200 Ohm setting
vsupply200 vdd200 0 pwl(0 0 0.5u {vdd})
vsource200 src200 0 dc 0
vreturn200 return200 0 dc {0.21*vdd}
vbypass200 bypass200 0 dc 0
vground200 vss200 0 0
xfixture200 src200 drv200 pin200 out200 vdds200 vdd200 vss200 return200 bypass200 le_fixture_core rs=200
xdut200 pin200 out200 vdd200 vss200 vdds200 en sel_low clk rst_n ready200 lucidecho

* 50 Ohm setting
vsupply50 vdd50 0 pwl(0 0 0.5u {vdd})
vsource50 src50 0 dc 0
vreturn50 return50 0 dc {0.28*vdd}
vbypass50 bypass50 0 dc 0
vground50 vss50 0 0
xfixture50 src50 drv50 pin50 out50 vdds50 vdd50 vss50 return50 bypass50 le_fixture_core rs=200
xdut50 pin50 out50 vdd50 vss50 vdds50 en sel_high clk rst_n ready50 lucidecho

* The gate-level controllers' first clocked cycles after the wake stopped the transient
* ('timestep too small') unless every node has 10 GOhm to ground and reltol is 1e-3 here.
* That shunt draws from VDD too, so each sleep current is read where it returns, through
* the amplifier's own ground source.
.option rshunt=1e10 reltol=1e-3

.control
save i(vground200) i(vground50)
save v(pin200) v(out200) v(vdds200) v(drv200) v(xdut200.xanalog.xstage.vddr)
save v(pin50) v(out50) v(vdds50) v(drv50) v(xdut50.xanalog.xstage.vddr)
let bypass200_level = 0
let bypass50_level = 0
stop when time > 1.2u
tran 0.1n 4u 0 10n
let k = 0
while k < 2
  let last = length(time) - 1
  let bypass200_level = bypass200_level + v(xdut200.xanalog.xstage.vddr)[last] - v(vdds200)[last]
  let source200_level = v(out200)[last] - v(pin200)[last] + v(drv200)[last]
  let return200_level = v(out200)[last]
  let bypass50_level = bypass50_level + v(xdut50.xanalog.xstage.vddr)[last] - v(vdds50)[last]
  let source50_level = v(out50)[last] - v(pin50)[last] + v(drv50)[last]
  let return50_level = v(out50)[last]
  alter vbypass200 dc = $&bypass200_level
  alter vsource200 dc = $&source200_level
  alter vreturn200 dc = $&return200_level
  alter vbypass50 dc = $&bypass50_level
  alter vsource50 dc = $&source50_level
  alter vreturn50 dc = $&return50_level
  delete all
  if k = 0
    stop when time > 1.8u
  end
  let k = k + 1
  resume
end
if time[length(time) - 1] < 3.99u
  echo "sleep: the transient ended early"
  quit 1
end
meas tran supply200_avg avg i(vground200) from=3u to=4u
meas tran supply50_avg avg i(vground50) from=3u to=4u
meas tran pin200_avg avg v(pin200) from=2u to=2.5u
meas tran out200_avg avg v(out200) from=2u to=2.5u
meas tran pin50_avg avg v(pin50) from=2u to=2.5u
meas tran out50_avg avg v(out50) from=2u to=2.5u
let sleep_200_ua = 1e6*supply200_avg
let sleep_50_ua = 1e6*supply50_avg
let sleep_ua = sleep_200_ua
if sleep_50_ua > sleep_ua
  let sleep_ua = sleep_50_ua
end
let q_sleep_200_mv = 1000*abs(pin200_avg - out200_avg)
let q_sleep_50_mv = 1000*abs(pin50_avg - out50_avg)
print sleep_200_ua sleep_50_ua sleep_ua q_sleep_200_mv q_sleep_50_mv
.endc
.end
