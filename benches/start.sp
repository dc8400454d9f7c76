LucidEcho start: bias start-up from a supply ramp and from the EN edge
* lucidecho with its controller (RTL through d_cosim), CLK held low. VDD, RST_N and EN ramp
* together from 0 in 10 us; EN then falls at 30 us and rises at 40 us. The reference
* current is read as the drop across MREF's footer MFREF, in deep triode and so
* proportional to it (the extracted stage renumbers its devices); the figure is the later
* of the two times from the ramp's end or the EN edge to that current staying within 5% of
* its final value.
.include ../design/spice/le_analog.sp
.include ../design/spice/lucidecho.sp
.include ../design/spice/le_ctrl_cosim.sp
.include fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vsupply vdd 0 pwl(0 0 10u {vdd})
vground vss 0 0
vsource src 0 dc 0
xfixture src drv pin out vdds vdd vss le_fixture rs=200
xdut pin out vdd vss vdds en sel clk rst_n ready lucidecho

vclock clk_src 0 0
rclock clk_src clk 50
vreset rst_src 0 pwl(0 0 10u {vdd})
rreset rst_src rst_n 50
venable en_src 0 pwl(0 0 10u {vdd} 30u {vdd} 30.001u 0 40u 0 40.001u {vdd})
renable en_src en 50
vselect sel_src 0 0
rselect sel_src sel 50

.control
save v(xdut.xcore.xanalog.xstage.nsref)
tran 2n 50u 0 20n
let iref = v(xdut.xcore.xanalog.xstage.nsref)
meas tran iref_ramp avg iref from=28u to=30u
meas tran iref_edge avg iref from=48u to=50u
let ramp_last = 10u
let edge_last = 40.001u
let k = 0
while k < length(time)
  if (time[k] > 10u) & (time[k] < 30u)
    if abs(iref[k] - iref_ramp) > 0.05*iref_ramp
      let ramp_last = time[k]
    end
  end
  if time[k] > 40.001u
    if abs(iref[k] - iref_edge) > 0.05*iref_edge
      let edge_last = time[k]
    end
  end
  let k = k + 1
end
let ramp_start_us = 1e6*(ramp_last - 10u)
let edge_start_us = 1e6*(edge_last - 40.001u)
let bias_start_us = ramp_start_us
if edge_start_us > ramp_start_us
  let bias_start_us = edge_start_us
end
print ramp_start_us edge_start_us bias_start_us
.endc
.end
