LucidEcho wake: enable edge to gain within 0.5 dB of the gain before sleep, 50 us of sleep
* lucidecho with its controller (RTL through d_cosim). The run starts in reset and
* wakes cold; CLK runs for 2 us to apply the setting, then stops while VDDS charges its
* 100 nF (400 us, 120 us at 50 Ohm), and runs again at 50 MHz from 6 us before the
* sleep. A 5 MHz tone runs from 4 us before EN falls; EN stays low for 50 us.
* meas.wake takes the final gain from the window before the falling edge and reads
* the record to 10 us after the rising edge. The drifts of G, VDDS and IN over the
* sleep are printed in mV, and so is the VDDS change over the 5 us before the sleep.
* A third run repeats the 200 Ohm sleep with CLK held low after the first 2 us.
.include ../design/spice/le_analog.sp
.include ../design/spice/lucidecho.sp
.include ../design/spice/le_ctrl_cosim.sp
.include fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param sel50=0
.param clock_on=1
.param t_sleep={400u - 280u*sel50}
.param t_wake={t_sleep + 50u}

vsupply vdd 0 {vdd}
vground vss 0 0
vsource src 0 dc 0 sin(0 2m 5e6 {t_sleep - 4u})
xfixture src drv pin out vdds vdd vss le_fixture rs={200-150*sel50}
xdut pin out vdd vss vdds en sel clk rst_n ready lucidecho

* pins: 1 ns edges through 50 Ohm
vclock_setup clk_setup 0 pulse(0 {vdd} 10n 1n 1n 9n 20n 100)
vclock clk_src clk_setup pulse(0 {vdd*clock_on} {t_sleep - 6u} 1n 1n 9n 20n)
rclock clk_src clk 50
vreset rst_src 0 pwl(0 0 200n 0 201n {vdd})
rreset rst_src rst_n 50
venable en_src 0 pwl(0 {vdd} {t_sleep} {vdd} {t_sleep + 1n} 0 {t_wake} 0 {t_wake + 1n} {vdd})
renable en_src en 50
vselect sel_src 0 {vdd*sel50}
rselect sel_src sel 50

.control
save v(en) v(pin) v(out) v(vdds) v(xdut.xanalog.g)
let setting = 0
while setting < 3
  if setting = 1
    alterparam sel50=1
    reset
  end
  if setting = 2
    alterparam sel50=0
    alterparam clock_on=0
    reset
  end
  let t_sleep = 400u
  if setting = 1
    let t_sleep = 120u
  end
  let t_wake = t_sleep + 50u
  let t_stop = t_wake + 10u
  let t_before_sleep = t_sleep - 10n
  let t_window = t_sleep - 1u
  let t_before_wake = t_wake - 10n
  let t_early = t_sleep - 5u
  tran 2n $&t_stop
  meas tran g_start find v(xdut.xanalog.g) at=$&t_before_sleep
  meas tran g_end find v(xdut.xanalog.g) at=$&t_before_wake
  meas tran vdds_start find v(vdds) at=$&t_before_sleep
  meas tran vdds_end find v(vdds) at=$&t_before_wake
  meas tran in_start avg v(pin) from=$&t_window to=$&t_before_sleep
  meas tran in_end find v(pin) at=$&t_before_wake
  meas tran vdds_early find v(vdds) at=$&t_early
  if setting = 0
    let g_droop_200_mv = 1000*abs(g_end - g_start)
    let vdds_drift_200_mv = 1000*abs(vdds_end - vdds_start)
    let in_drift_200_mv = 1000*abs(in_end - in_start)
    let vdds_slope_200_mv = 1000*abs(vdds_start - vdds_early)
    print g_droop_200_mv vdds_drift_200_mv in_drift_200_mv vdds_slope_200_mv
    write wake_200.raw v(en) v(pin) v(out)
  end
  if setting = 1
    let g_droop_50_mv = 1000*abs(g_end - g_start)
    let vdds_drift_50_mv = 1000*abs(vdds_end - vdds_start)
    let in_drift_50_mv = 1000*abs(in_end - in_start)
    let vdds_slope_50_mv = 1000*abs(vdds_start - vdds_early)
    print g_droop_50_mv vdds_drift_50_mv in_drift_50_mv vdds_slope_50_mv
    write wake_50.raw v(en) v(pin) v(out)
  end
  if setting = 2
    let g_droop_noclk_mv = 1000*abs(g_end - g_start)
    print g_droop_noclk_mv
    write wake_noclk.raw v(en) v(pin) v(out)
  end
  let setting = setting + 1
end
.endc
.end
