LucidEcho sleep: supply current in sleep with CLK at 50 MHz, entered from the awake state
* lucidecho with the controller's gate-level netlist on the kit's standard cells, 200 Ohm
* setting. RST_N rises at 0.605 us with EN high: a cold wake, with CLK stopped, so the hold
* switch closes at once and the amplifier runs on its own bias loop. EN falls at 14.515 us,
* CLK runs at 50 MHz from 14.52 us, and the VDD current is averaged over 15 to 16 us, 50
* cycles of CLK, where it returns through the amplifier's ground. The VDDS pin and the
* source carry no supply current. Printed too, as information: |pin - OUT| over the 0.5 us
* before the sleep (the off-chip capacitors are not brought to rest here).
*
* The 50 Ohm setting is not run: its setting change needs clocked cycles while awake, and
* the gate-level controller's first clocked cycles after a wake stopped every transient
* ('timestep too small'), at tt and ff_hot, with or without the analog settled.
.include ../design/spice/le_analog.sp
.include ../design/spice/lucidecho.sp
.include ../build/rtl/le_ctrl_gates.spice
.include fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vsupply vdd 0 {vdd}
vground vss 0 0
vsource src 0 dc 0
vreturn return 0 dc {0.21*vdd}
xfixture src drv pin out vdds vdd vss return vss le_fixture_core rs=200
xdut pin out vdd vss vdds en sel clk rst_n ready lucidecho

vclock clk_src 0 pulse(0 {vdd} 14.52u 1n 1n 9n 20n)
rclock clk_src clk 50
vreset rst_src 0 pwl(0 0 0.605u 0 0.606u {vdd})
rreset rst_src rst_n 50
venable en_src 0 pwl(0 {vdd} 14.515u {vdd} 14.516u 0)
renable en_src en 50
vselect sel_src 0 0
rselect sel_src sel 50

* 10 GOhm from each node to ground lets the gate-level operating point converge; it draws
* from VDD too, so the sleep current is read where it returns, through vground
.option rshunt=1e10 reltol=1e-3

.control
save i(vground) v(pin) v(out)
tran 0.1n 16u 0 10n
if time[length(time) - 1] < 15.99u
  echo "sleep: the transient ended early"
  quit 1
end
meas tran ground_avg avg i(vground) from=15u to=16u
meas tran pin_avg avg v(pin) from=14u to=14.5u
meas tran out_avg avg v(out) from=14u to=14.5u
let sleep_ua = 1e6*ground_avg
let q_sleep_mv = 1000*abs(pin_avg - out_avg)
print sleep_ua q_sleep_mv
.endc
.end
