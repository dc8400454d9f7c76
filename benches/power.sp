LucidEcho power: active power in the 50 Ohm setting
* lucidecho with its controller (RTL through d_cosim), awake in the 50 Ohm setting after a
* cold wake. CLK runs for 2 us to apply the setting, stops, and runs at 50 MHz from 25 us;
* the VDD current is averaged over 25 to 35 us.
*
* Quiescent start, as in the wake bench: a static copy of le_analog (xref, awake, on its
* own supply, so it draws nothing from VDD) rests at the pin, VDDS and output levels of
* its operating point; the transient stops at 10 us and steps the DC sources at the far
* ends of the source, the VDDS bypass and the load onto them, and at 20 us onto the
* amplifier's own output level.
.include ../design/spice/le_analog.sp
.include ../design/spice/lucidecho.sp
.include ../design/spice/le_ctrl_cosim.sp
.include fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vsupply vdd 0 {vdd}
vground vss 0 0
vsource src 0 dc 0
vreturn return 0 dc {0.25*vdd}
vbypass bypass 0 dc 0
xfixture src drv pin out vdds vdd vss return bypass le_fixture_core rs=50
xdut pin out vdd vss vdds en sel clk rst_n ready lucidecho
.ic v(vdds)=0.7
.option rshunt=1e11

* quiescent reference, 50 Ohm setting
.param sel50=1
vsupply_ref vdd_ref 0 {vdd}
vref_source src_ref 0 dc 0
xref_fixture src_ref drv_ref pin_ref out_ref vdds_ref vdd_ref 0 le_fixture rs=50
xref pin_ref out_ref vdd_ref 0 vdds_ref run run_b wide_b track track_b s200 s50 msel bias_ok_ref le_analog
.include static_controls.sp

vclock_setup clk_setup 0 pulse(0 {vdd} 10n 1n 1n 9n 20n 100)
vclock clk_src clk_setup pulse(0 {vdd} 25u 1n 1n 9n 20n)
rclock clk_src clk 50
vreset rst_src 0 pwl(0 0 200n 0 201n {vdd})
rreset rst_src rst_n 50
venable en_src 0 {vdd}
renable en_src en 50
vselect sel_src 0 {vdd}
rselect sel_src sel 50

.control
save i(vsupply) v(vdd) v(vdds) v(pin) v(out) v(drv) v(pin_ref) v(vdds_ref) v(out_ref)
stop when time > 10u
tran 2n 35u 0 50n
let last = length(time) - 1
let pin_target = v(pin_ref)[last]
let vdds_target = v(vdds_ref)[last]
let out_target = v(out_ref)[last]
let source_level = pin_target - v(pin)[last] + v(drv)[last]
let shift_bypass = vdds_target - v(vdds)[last]
alter vsource dc = $&source_level
alter vbypass dc = $&shift_bypass
alter vreturn dc = $&out_target
delete all
stop when time > 20u
resume
let last = length(time) - 1
let source_level = v(out)[last] - v(pin)[last] + v(drv)[last]
let out_now = v(out)[last]
alter vsource dc = $&source_level
alter vreturn dc = $&out_now
delete all
resume
if time[length(time) - 1] < 34.9u
  echo "power: the transient ended early"
  quit 1
end

let supply_power = -i(vsupply)*v(vdd)
meas tran supply_avg avg supply_power from=25u to=35u
meas tran vdds_early find v(vdds) at=25u
meas tran vdds_late find v(vdds) at=35u
meas tran pin_avg avg v(pin) from=34u to=35u
meas tran out_avg avg v(out) from=34u to=35u
let power_50_mw = 1e3*supply_avg
let vdds_settling_mv = 1000*abs(vdds_late - vdds_early)
let q_power_mv = 1000*abs(pin_avg - out_avg)
print power_50_mw vdds_settling_mv q_power_mv
.endc
.end
