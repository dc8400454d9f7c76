LucidEcho sleep: supply current in sleep with CLK at 50 MHz, each setting entered from the awake state
* lucidecho with the controller as routed by the flow (its final netlist on the kit's standard
* cells), run twice: SEL low (200 Ohm), then SEL high (50 Ohm). VDD ramps up over 100 ns and
* RST_N rises at 0.605 us with EN high: a cold wake, so the hold switch closes at once. The
* bank follows SEL in reset, so the amplifier runs awake with CLK stopped on its own bias
* loop. EN falls at 14.515 us, CLK runs at
* 50 MHz from 14.52 us, and the VDD current is averaged over 15 to 16 us, 50 cycles of CLK,
* where it returns through the amplifier's ground. sleep_ua is the larger of sleep_200_ua and
* sleep_50_ua. The VDDS pin and the source carry no supply current. Printed too, as
* information: |pin - OUT| over the 0.5 us before each sleep (the off-chip capacitors are not
* brought to rest here). A run whose bank is not in its setting before the sleep fails.
.include ../design/spice/le_analog.sp
.include ../design/spice/lucidecho.sp
.include ../build/rtl/le_ctrl_routed.spice
.include fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param sel_level=0
.csparam vdd_level={vdd}
* From the ramp's start, not an operating point: at tt a transient from the gate-level operating
* point stopped in its first picoseconds ('timestep too small'), and clocked edges awake
* stopped it at 1.2 us.
vsupply vdd 0 pwl(0 0 100n {vdd})
vground vss 0 0
vsource src 0 dc 0
vreturn return 0 dc {0.21*vdd}
xfixture src drv pin out vdds vdd vss return vss le_fixture_core rs=200
xdut pin out vdd vss vdds en sel clk rst_n ready lucidecho

* CLK in the sleep only
vclock clk_src 0 pulse(0 {vdd} 14.52u 1n 1n 9n 20n)
rclock clk_src clk 50
vreset rst_src 0 pwl(0 0 0.605u 0 0.606u {vdd})
rreset rst_src rst_n 50
venable en_src 0 pwl(0 {vdd} 14.515u {vdd} 14.516u 0)
renable en_src en 50
vselect sel_src 0 {sel_level*vdd}
rselect sel_src sel 50

* 10 GOhm from each node to ground lets the gate-level operating point converge; it draws
* from VDD too, so the sleep current is read where it returns, through vground. The relative
* tolerance stays at the sign-off's 1e-4: at 1e-3 the routed controller's first clocked edges
* awake stopped the transient ('timestep too small'), and it ran at 1e-4.
.option rshunt=1e10
* reltol 1e-4 stopped the 50 Ohm run at ff_hot 1 us in ("timestep too small" at drv)
.option reltol=5e-5

.control
save i(vground) v(pin) v(out) v(vdd) v(xdut.s50)
foreach setting 200 50
  if $setting = 50
    alterparam sel_level = 1
    reset
  end
  tran 0.1n 16u 0 10n
  if time[length(time) - 1] < 15.99u
    echo "sleep: the $setting Ohm transient ended early"
    quit 1
  end
  * a failed meas would keep the last value: each starts from a mark
  let ground_avg = 1e30
  let s50_avg = 1e30
  let pin_avg = 1e30
  let out_avg = 1e30
  meas tran ground_avg avg i(vground) from=15u to=16u
  meas tran pin_avg avg v(pin) from=14u to=14.5u
  meas tran out_avg avg v(out) from=14u to=14.5u
  meas tran s50_avg avg v(xdut.s50) from=14u to=14.5u
  let unread = (ground_avg gt 1e29) + (s50_avg gt 1e29) + (pin_avg gt 1e29) + (out_avg gt 1e29)
  if unread > 0
    echo "sleep: no average in the $setting Ohm run"
    quit 1
  end
  * each run must sleep from its own setting: S50 high at 50 Ohm only
  let in_setting = 0
  let s50_high = s50_avg gt 0.9*vdd_level
  let s50_low = s50_avg lt 0.1*vdd_level
  if $setting = 50
    let in_setting = s50_high
  else
    let in_setting = s50_low
  end
  if in_setting = 0
    echo "sleep: the bank was not in the $setting Ohm setting before the sleep"
    quit 1
  end
  let sleep_ua = 1e6*ground_avg
  let q_mv = 1000*abs(pin_avg - out_avg)
  echo "sleep_{$setting}_ua = $&sleep_ua"
  echo "q_sleep_{$setting}_mv = $&q_mv"
  set sleep_$setting = "$&sleep_ua"
end
let sleep_ua = $sleep_200
if $sleep_50 > sleep_ua
  let sleep_ua = $sleep_50
end
echo "sleep_ua = $&sleep_ua"
.endc
.end
