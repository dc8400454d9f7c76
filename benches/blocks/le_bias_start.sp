* le_bias start-up, BIAS_OK delay and sleep current
* A 10 us supply ramp with EN high, sleep from 20 us, EN rising again at 30 us (1 ns edges).
* IREF_LOOP feeds the amplifier's reference diode, IREF_OTA the OTA's diode on its own supply.
* start_ramp_us and start_en_us: the last time IREF_LOOP is outside 5% of its final value,
* counted from the end of the ramp (negative: settled before it) and from the EN edge.
* bias_ok_us: BIAS_OK rising after the EN edge; bias_ok_edges counts its crossings of 0.6 V
* after the edge (1: no chatter).
* sleep_ua: the block's VDD pin averaged over 25 to 29.9 us. awake_ua: the VDD pin less
* IREF_LOOP at the end, the block's own current.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.param vdd=1.2
.temp 27
.include ../../build/xschem/le_bias.spice

Vsupply supply 0 pwl(0 0 10u {vdd})
Vpin supply vdd 0
Vload vddl 0 {vdd}
Ven en 0 pwl(0 0 10u {vdd} 20u {vdd} 20.001u 0 30u 0 30.001u {vdd})
Ven_b en_b 0 pwl(0 0 20u 0 20.001u {vdd} 30u {vdd} 30.001u 0)
Vmsel msel 0 0
Xbias vdd 0 en en_b msel iref_ota iref_loop bias_ok le_bias
Vloop iref_loop vref 0
Xd vref vref 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
Vota vota iref_ota 0
Xdota vota vota vddl vddl sg13_lv_pmos w=2u l=1u ng=1

.options method=gear reltol=1e-4
.control
save i(Vpin) i(Vloop) v(bias_ok)
tran 2n 40u 0 5n uic
let iloop=i(Vloop)
meas tran iloop_ramp avg i(Vloop) from=18u to=20u
meas tran iloop_en avg i(Vloop) from=38u to=40u
let out_ramp=(abs(iloop/iloop_ramp-1) gt 0.05)*(time lt 20u)
let out_en=(abs(iloop/iloop_en-1) gt 0.05)*(time gt 30u)
let start_ramp_us=(vecmax(out_ramp*time)-10u)*1e6
let start_en_us=(vecmax(out_en*time)-30u)*1e6
meas tran t_ok when v(bias_ok)=0.6 td=30u rise=1
meas tran ok_sleep max v(bias_ok) from=20.1u to=30u
meas tran ipin_sleep avg i(Vpin) from=25u to=29.9u
meas tran ipin_awake avg i(Vpin) from=39u to=40u
let high=(v(bias_ok) gt 0.6)*(time gt 30u)
let last=length(high)-1
let change=abs(high[1,last]-high[0,last-1])
let bias_ok_edges=mean(change)*length(change)
let bias_ok_us=(t_ok-30u)*1e6
let sleep_ua=ipin_sleep*1e6
let awake_ua=(ipin_awake-iloop_en)*1e6
let iref_loop_ua=iloop_en*1e6
echo "iref_loop_ua = $&iref_loop_ua"
echo "start_ramp_us = $&start_ramp_us"
echo "start_en_us = $&start_en_us"
echo "bias_ok_us = $&bias_ok_us"
echo "bias_ok_edges = $&bias_ok_edges"
echo "bias_ok_sleep_v = $&ok_sleep"
echo "sleep_ua = $&sleep_ua"
echo "awake_ua = $&awake_ua"
.endc
.end
