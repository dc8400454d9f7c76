LucidEcho power: active power in the 50 Ohm setting
* lucidecho with its controller (RTL through d_cosim), awake after a cold wake. CLK
* runs for 2 us to apply the setting, stops while VDDS charges its 100 nF bypass from
* the header, and runs at 50 MHz from 105 us; the VDD current is averaged over the
* last 10 us of 120 us.
.include ../design/spice/le_analog.sp
.include ../design/spice/lucidecho.sp
.include ../design/spice/le_ctrl_cosim.sp
.include fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vsupply vdd 0 {vdd}
vground vss 0 0
vsource src 0 dc 0
xfixture src drv pin out vdds vdd vss le_fixture rs=50
xdut pin out vdd vss vdds en sel clk rst_n ready lucidecho

vclock_setup clk_setup 0 pulse(0 {vdd} 10n 1n 1n 9n 20n 100)
vclock clk_src clk_setup pulse(0 {vdd} 105u 1n 1n 9n 20n)
rclock clk_src clk 50
vreset rst_src 0 pwl(0 0 200n 0 201n {vdd})
rreset rst_src rst_n 50
venable en_src 0 {vdd}
renable en_src en 50
vselect sel_src 0 {vdd}
rselect sel_src sel 50

.control
save i(vsupply) v(vdd) v(vdds)
tran 2n 120u 0 50n
let supply_power = -i(vsupply)*v(vdd)
meas tran supply_avg avg supply_power from=110u to=120u
meas tran vdds_early find v(vdds) at=110u
meas tran vdds_late find v(vdds) at=120u
let power_50_mw = 1e3*supply_avg
let vdds_settling_mv = 1000*abs(vdds_late - vdds_early)
print power_50_mw vdds_settling_mv
.endc
.end
