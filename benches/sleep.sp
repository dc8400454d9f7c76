LucidEcho sleep: supply current in sleep with CLK at 50 MHz
* lucidecho with the controller's gate-level netlist on the kit's standard cells.
* The run starts in reset with EN low, RST_N rises at 100 ns, and the VDD current is
* averaged from 0.5 to 1.5 us, 50 cycles of CLK. The VDDS pin and the source carry no
* supply current.
.include ../design/spice/le_analog.sp
.include ../design/spice/lucidecho.sp
.include ../build/rtl/le_ctrl_gates.spice
.include fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vsupply vdd 0 {vdd}
vground vss 0 0
vsource src 0 dc 0
xfixture src drv pin out vdds vdd vss le_fixture rs=200
xdut pin out vdd vss vdds en sel clk rst_n ready lucidecho

vclock clk_src 0 pulse(0 {vdd} 10n 1n 1n 9n 20n)
rclock clk_src clk 50
vreset rst_src 0 pwl(0 0 100n 0 101n {vdd})
rreset rst_src rst_n 50
venable en_src 0 0
renable en_src en 50
vselect sel_src 0 0
rselect sel_src sel 50

.control
save i(vsupply)
tran 1n 1.5u
meas tran supply_avg avg i(vsupply) from=0.5u to=1.5u
let sleep_ua = -1e6*supply_avg
print sleep_ua
.endc
.end
