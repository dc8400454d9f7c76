* le_hold charge injection and hold drift
* Two copies, G tracking 0.3 V and 0.8 V through S1; TRACK falls and TRACK_B rises at 2 us
* with 1 ns edges; at 2.5 us OTA_OUT moves 0.5 V away from G (to 0.8 and 0.3 V, 10 ns edges).
* G also carries 1 pF for the header gate. step_*_mv: G at 2.4 us less its average over 1.9 to
* 2 us. drift_*_mv: G at 52.5 us less G at 2.5 us, 50 us with S1 open.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.param vdd=1.2
.temp 27
.include ../../build/xschem/le_hold.spice

Vdd vdd 0 {vdd}
Vtrack track 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
Vtrack_b track_b 0 pwl(0 0 2u 0 2.001u {vdd})
Vota_lo ota_lo 0 pwl(0 0.3 2.5u 0.3 2.51u 0.8)
Vota_hi ota_hi 0 pwl(0 0.8 2.5u 0.8 2.51u 0.3)
Xhold_lo vdd 0 ota_lo g_lo track track_b le_hold
Xhold_hi vdd 0 ota_hi g_hi track track_b le_hold
Cgate_lo g_lo 0 1p
Cgate_hi g_hi 0 1p

.options method=gear reltol=1e-6 vntol=1e-9 abstol=1e-15
.control
save v(g_lo) v(g_hi)
tran 1n 52.5u 0 20n
meas tran g_lo_track avg v(g_lo) from=1.9u to=2u
meas tran g_hi_track avg v(g_hi) from=1.9u to=2u
meas tran g_lo_open find v(g_lo) at=2.4u
meas tran g_hi_open find v(g_hi) at=2.4u
meas tran g_lo_start find v(g_lo) at=2.5u
meas tran g_hi_start find v(g_hi) at=2.5u
meas tran g_lo_end find v(g_lo) at=52.5u
meas tran g_hi_end find v(g_hi) at=52.5u
let step_03_mv=(g_lo_open-g_lo_track)*1e3
let step_08_mv=(g_hi_open-g_hi_track)*1e3
let drift_03_mv=(g_lo_end-g_lo_start)*1e3
let drift_08_mv=(g_hi_end-g_hi_start)*1e3
echo "step_03_mv = $&step_03_mv"
echo "step_08_mv = $&step_08_mv"
echo "drift_03_mv = $&drift_03_mv"
echo "drift_08_mv = $&drift_08_mv"
.endc
.end
