* le_bias settling after a sleep, read at VREF and at the replica loop's OTA_OUT
* le_analog (stage and bank extracted) with static setting bits, awake and settled from the
* operating point, asleep for 50 us from 2 us (S1 opens 5 ns before RUN falls, as the
* controller drives it), then awake again. Two runs: S1 kept open after the wake, for the
* settling; S1 reclosing t_track = 1.24 us after RUN (CLK at 50 MHz), for G's move.
* Final values: VREF, OTA_OUT and VP averaged over the last microsecond before the sleep.
* vref_settle_us, ota_settle_us: the last time the node is 0.5 mV or more off its final
* value, counted from RUN's rise. *_err_1u1_mv: the error 1.1 us after RUN. *_end_mv: the
* error at the record's end. bias_ok_us: BIAS_OK rising after RUN. g_reconnect_mv: G's
* largest move in the 5 us after S1 recloses, from just before it, as the wake bench takes it.
* Corner: the five library lines, vdd and temp; sel50 picks the setting. `make bias-settle`
* writes a copy of this deck for each corner and setting and runs them.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.param vdd=1.2
.temp 27
.param sel50=0
.param t_sleep=2u t_wake=52u t_track=1.24u t_end=60u
.include ../../build/extracted/le_stage.merged.spice
.include ../../build/extracted/le_fbbank.merged.spice
.include ../../build/xschem/le_bias.spice
.include ../../build/xschem/le_ota.spice
.include ../../build/xschem/le_hold.spice
.include ../../design/spice/le_analog.sp
.csparam vdd={vdd} t_sleep={t_sleep} t_wake={t_wake} t_track={t_track} t_end={t_end}

vsupply vdd 0 {vdd}
xanalog pin out vdd 0 vdds run run_b wide_b track track_b s200 s50 msel bias_ok le_analog

* source, coupling capacitor, VDDS bypass and the next stage's load
vsource src 0 0
rsource src drv {200-150*sel50}
ccouple drv pin 100n
cbypass vdds 0 100n
cload out 0 2p
rload out ret 5k
creturn ret 0 10u

* control bits through 100 Ohm: RUN and TRACK around the sleep, WIDE_B = RUN nand MSEL
vrun run_level 0 pwl(0 {vdd} {t_sleep+5n} {vdd} {t_sleep+6n} 0 {t_wake} 0 {t_wake+1n} {vdd})
rrun run_level run 100
vrun_b run_b_level 0 pwl(0 0 {t_sleep+5n} 0 {t_sleep+6n} {vdd} {t_wake} {vdd} {t_wake+1n} 0)
rrun_b run_b_level run_b 100
vwide_b wide_b_level 0 pwl(0 {vdd*(1-sel50)} {t_sleep+5n} {vdd*(1-sel50)} {t_sleep+6n} {vdd}
+ {t_wake} {vdd} {t_wake+1n} {vdd*(1-sel50)})
rwide_b wide_b_level wide_b 100
vtrack track_level 0 pwl(0 {vdd} {t_sleep} {vdd} {t_sleep+1n} 0 {t_wake+t_track} 0
+ {t_wake+t_track+1n} {vdd})
rtrack track_level track 100
vtrack_b track_b_level 0 pwl(0 0 {t_sleep} 0 {t_sleep+1n} {vdd} {t_wake+t_track} {vdd}
+ {t_wake+t_track+1n} 0)
rtrack_b track_b_level track_b 100
vs200 s200_level 0 {vdd*(1-sel50)}
rs200 s200_level s200 100
vs50 s50_level 0 {vdd*sel50}
rs50 s50_level s50 100
vmsel msel_level 0 {vdd*sel50}
rmsel msel_level msel 100

.options method=gear reltol=1e-4
.control
* first with S1 open through the whole wake: the settling of VREF and OTA_OUT
let t_track_on = t_track
let half = vdd/2
* t_track of 1 s: S1 stays open
alterparam t_track=1
reset
save v(xanalog.vref) v(xanalog.ota_out) v(xanalog.g) v(bias_ok) v(xanalog.xbias.vp)
tran 2n $&t_end 0 4.9n
if time[length(time) - 1] < t_end - 0.01u
  echo "le_bias_settle: the transient ended early"
  quit 1
end
let t_from = t_sleep - 1u
let t_to = t_sleep - 0.01u
meas tran vref_final avg v(xanalog.vref) from=$&t_from to=$&t_to
meas tran ota_final avg v(xanalog.ota_out) from=$&t_from to=$&t_to
meas tran vp_final avg v(xanalog.xbias.vp) from=$&t_from to=$&t_to
let t_1u1 = t_wake + 1.1u
let t_last = t_end - 0.01u
meas tran vref_1u1 find v(xanalog.vref) at=$&t_1u1
meas tran ota_1u1 find v(xanalog.ota_out) at=$&t_1u1
meas tran vp_1u1 find v(xanalog.xbias.vp) at=$&t_1u1
meas tran vref_end find v(xanalog.vref) at=$&t_last
meas tran ota_end find v(xanalog.ota_out) at=$&t_last
let t_ok = 0
meas tran t_ok when v(bias_ok)=$&half rise=1 td=$&t_wake
if t_ok < t_wake
  echo "le_bias_settle: BIAS_OK did not rise after the wake"
  quit 1
end
* the last time off by 0.5 mV or more after RUN rises
let awake = time gt t_wake
let vref_off = abs(v(xanalog.vref) - vref_final) ge 0.5m
let ota_off = abs(v(xanalog.ota_out) - ota_final) ge 0.5m
let vref_settle_us = (vecmax(vref_off*awake*time) - t_wake)*1e6
let ota_settle_us = (vecmax(ota_off*awake*time) - t_wake)*1e6
let vref_err_1u1_mv = 1000*(vref_1u1 - vref_final)
let ota_err_1u1_mv = 1000*(ota_1u1 - ota_final)
let vp_err_1u1_mv = 1000*(vp_1u1 - vp_final)
let vref_end_mv = 1000*(vref_end - vref_final)
let ota_end_mv = 1000*(ota_end - ota_final)
let bias_ok_us = (t_ok - t_wake)*1e6
let vref_final_v = vref_final
let ota_final_v = ota_final
let vp_final_v = vp_final

echo "vref_final_v = $&vref_final_v"
echo "ota_final_v = $&ota_final_v"
echo "vp_final_v = $&vp_final_v"
echo "vref_settle_us = $&vref_settle_us"
echo "ota_settle_us = $&ota_settle_us"
echo "vref_err_1u1_mv = $&vref_err_1u1_mv"
echo "ota_err_1u1_mv = $&ota_err_1u1_mv"
echo "vp_err_1u1_mv = $&vp_err_1u1_mv"
echo "vref_end_mv = $&vref_end_mv"
echo "ota_end_mv = $&ota_end_mv"
echo "bias_ok_us = $&bias_ok_us"

* then with S1 reclosing t_track after RUN: G's move
alterparam t_track=$&t_track_on
reset
save v(xanalog.g)
tran 2n $&t_end 0 4.9n
if time[length(time) - 1] < t_end - 0.01u
  echo "le_bias_settle: the transient ended early"
  quit 1
end
let t_close = t_wake + t_track_on
let t_closing = t_close - 5n
let t_after = t_close + 5u
meas tran g_closing find v(xanalog.g) at=$&t_closing
meas tran g_high max v(xanalog.g) from=$&t_closing to=$&t_after
meas tran g_low min v(xanalog.g) from=$&t_closing to=$&t_after
let g_reconnect_mv = 1000*(g_high - g_closing)
if g_closing - g_low > g_high - g_closing
  let g_reconnect_mv = 1000*(g_low - g_closing)
end
echo "g_reconnect_mv = $&g_reconnect_mv"
.endc
.end
