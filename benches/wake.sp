LucidEcho wake: enable edge to gain within 0.5 dB of the gain before sleep, 50 us of sleep
* lucidecho with its controller (RTL through d_cosim), three sleeps of 50 us in one run,
* because d_cosim can't restart: 200 Ohm, 200 Ohm again with CLK stopped, and 50 Ohm after
* a setting change while awake. The run starts in reset and wakes cold; CLK runs for 2 us,
* stops while VDDS settles on its 100 nF (started near its level by .ic), runs at 50 MHz
* from 144 us to 205 us, and again from 322 us. A 5 MHz tone runs from 146 us. EN falls at
* 150, 260 and 405 us; SEL rises at 324 us. meas.wake takes each final gain from the
* window before the falling edge and reads each record to 10 us after the rising one.
* The drifts of G, VDDS and IN over each sleep, and the VDDS change over the 5 us before
* it, are printed in mV. The source stays 200 Ohm: the gain from the pin does not depend
* on it.
.include ../design/spice/le_analog.sp
.include ../design/spice/lucidecho.sp
.include ../design/spice/le_ctrl_cosim.sp
.include fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vsupply vdd 0 {vdd}
vground vss 0 0
vsource src 0 dc 0 sin(0 2m 5e6 146u)
xfixture src drv pin out vdds vdd vss le_fixture rs=200
xdut pin out vdd vss vdds en sel clk rst_n ready lucidecho
.ic v(vdds)=0.64

* In reset nearly every node floats, and at ss_cold the operating point failed; 100 GOhm
* from each node to ground (5 pA on the held gate) lets it converge.
.option rshunt=1e11

* pins: 1 ns edges through 50 Ohm
vclock_setup clk_setup 0 pulse(0 {vdd} 10n 1n 1n 9n 20n 100)
vclock_first clk_first clk_setup pulse(0 {vdd} 144u 1n 1n 9n 20n 3050)
vclock clk_src clk_first pulse(0 {vdd} 322u 1n 1n 9n 20n)
rclock clk_src clk 50
vreset rst_src 0 pwl(0 0 200n 0 201n {vdd})
rreset rst_src rst_n 50
venable en_src 0 pwl(0 {vdd} 150u {vdd} 150.001u 0 200u 0 200.001u {vdd}
+ 260u {vdd} 260.001u 0 310u 0 310.001u {vdd} 405u {vdd} 405.001u 0 455u 0 455.001u {vdd})
renable en_src en 50
vselect sel_src 0 pwl(0 0 324u 0 324.001u {vdd})
rselect sel_src sel 50

.control
save v(en) v(pin) v(out) v(vdds) v(xdut.xanalog.g)
tran 2n 465u 0 10n
write wake.raw v(en) v(pin) v(out)
meas tran g_start_200 find v(xdut.xanalog.g) at=149.99u
meas tran g_end_200 find v(xdut.xanalog.g) at=199.99u
meas tran vdds_start_200 find v(vdds) at=149.99u
meas tran vdds_end_200 find v(vdds) at=199.99u
meas tran vdds_early_200 find v(vdds) at=145u
meas tran in_start_200 avg v(pin) from=149u to=149.99u
meas tran in_end_200 find v(pin) at=199.99u
let g_droop_200_mv = 1000*abs(g_end_200 - g_start_200)
let vdds_drift_200_mv = 1000*abs(vdds_end_200 - vdds_start_200)
let in_drift_200_mv = 1000*abs(in_end_200 - in_start_200)
let vdds_slope_200_mv = 1000*abs(vdds_start_200 - vdds_early_200)
print g_droop_200_mv vdds_drift_200_mv in_drift_200_mv vdds_slope_200_mv
meas tran g_start_noclk find v(xdut.xanalog.g) at=259.99u
meas tran g_end_noclk find v(xdut.xanalog.g) at=309.99u
meas tran vdds_start_noclk find v(vdds) at=259.99u
meas tran vdds_end_noclk find v(vdds) at=309.99u
meas tran vdds_early_noclk find v(vdds) at=255u
meas tran in_start_noclk avg v(pin) from=259u to=259.99u
meas tran in_end_noclk find v(pin) at=309.99u
let g_droop_noclk_mv = 1000*abs(g_end_noclk - g_start_noclk)
let vdds_drift_noclk_mv = 1000*abs(vdds_end_noclk - vdds_start_noclk)
let in_drift_noclk_mv = 1000*abs(in_end_noclk - in_start_noclk)
let vdds_slope_noclk_mv = 1000*abs(vdds_start_noclk - vdds_early_noclk)
print g_droop_noclk_mv vdds_drift_noclk_mv in_drift_noclk_mv vdds_slope_noclk_mv
meas tran g_start_50 find v(xdut.xanalog.g) at=404.99u
meas tran g_end_50 find v(xdut.xanalog.g) at=454.99u
meas tran vdds_start_50 find v(vdds) at=404.99u
meas tran vdds_end_50 find v(vdds) at=454.99u
meas tran vdds_early_50 find v(vdds) at=400u
meas tran in_start_50 avg v(pin) from=404u to=404.99u
meas tran in_end_50 find v(pin) at=454.99u
let g_droop_50_mv = 1000*abs(g_end_50 - g_start_50)
let vdds_drift_50_mv = 1000*abs(vdds_end_50 - vdds_start_50)
let in_drift_50_mv = 1000*abs(in_end_50 - in_start_50)
let vdds_slope_50_mv = 1000*abs(vdds_start_50 - vdds_early_50)
print g_droop_50_mv vdds_drift_50_mv in_drift_50_mv vdds_slope_50_mv
.endc
.end
