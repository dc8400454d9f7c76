* le_hold beside le_ota: G at S1's reclose after 50 us of sleep, ff_hot
* The circuit of the hold drift deck (four copies, G at the loop's level in each setting, one
* OTA input pulled to 0 V in sleep, INP in the *_inp copies, INN in the *_inn ones). TRACK
* falls at 2 us, EN 5 ns later; EN rises at 53 us, IBIAS returns over 0.5 us and the inputs
* over 1 us, and TRACK rises at 54.5 us, 1.5 us after EN (BIAS_OK's delay). ota_out_*_v:
* OTA_OUT just before the reclose; reclose_*_mv: G's largest excursion after the reclose from
* G at the end of sleep; settled_*_mv: G at 60 us less its level before sleep.
* Other corners: the five .lib sections, vdd, .temp and the corner's params (headroom bench).
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ff
.param vdd=1.32
.temp 85
.param ibias=6.0u
.param vcm_200=0.185 g0_200=0.513
.param vcm_50=0.290 g0_50=0.591
.include ../../build/xschem/le_hold.spice
.include ../../build/xschem/le_ota.spice

Vdd vdd 0 {vdd}
Vtrack track 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 54.5u 0 54.501u {vdd})
Vtrack_b track_b 0 pwl(0 0 2u 0 2.001u {vdd} 54.5u {vdd} 54.501u 0)
Ven en 0 pwl(0 {vdd} 2.005u {vdd} 2.006u 0 53u 0 53.001u {vdd})
Vg0_200 g0_200 0 {g0_200}
Vg0_50 g0_50 0 {g0_50}

.subckt hold_cell vdd en track track_b g0 g o vcm=0.2 fall_p=1 fall_n=0 ibias=2.5u
Ibias ib 0 pwl(0 {ibias} 2.005u {ibias} 2.105u 0 53u 0 53.5u {ibias})
Vinn inn 0 pwl(0 {vcm} 2.005u {vcm} 3u {vcm*(1-fall_n)} 53u {vcm*(1-fall_n)} 54u {vcm})
Vinp0 m 0 pwl(0 {vcm} 2.005u {vcm} 3u {vcm*(1-fall_p)} 53u {vcm*(1-fall_p)} 54u {vcm})
Eloop inp m g0 g 0.3
Xota vdd 0 inp inn o ib en le_ota
Xhold vdd 0 o g track track_b le_hold
Cgate g 0 1p
.ends hold_cell

X200_inp vdd en track track_b g0_200 g200p o200p hold_cell vcm={vcm_200} fall_p=1 fall_n=0 ibias={ibias}
X200_inn vdd en track track_b g0_200 g200n o200n hold_cell vcm={vcm_200} fall_p=0 fall_n=1 ibias={ibias}
X50_inp vdd en track track_b g0_50 g50p o50p hold_cell vcm={vcm_50} fall_p=1 fall_n=0 ibias={ibias}
X50_inn vdd en track track_b g0_50 g50n o50n hold_cell vcm={vcm_50} fall_p=0 fall_n=1 ibias={ibias}

.options method=gear reltol=1e-5 vntol=1e-8 abstol=1e-14
.control
save v(g200p) v(g200n) v(g50p) v(g50n) v(o200p) v(o200n) v(o50p) v(o50n)
tran 1n 60u 0 20n
foreach c 200p 200n 50p 50n
  meas tran g_track avg v(g$c) from=1.9u to=2u
  meas tran g_end find v(g$c) at=54.49u
  meas tran o_rec find v(o$c) at=54.49u
  meas tran g_min min v(g$c) from=54.49u to=60u
  meas tran g_max max v(g$c) from=54.49u to=60u
  meas tran g_60 find v(g$c) at=60u
  let reclose_mv = (g_max - g_end)*1000
  if g_end - g_min > g_max - g_end
    let reclose_mv = (g_min - g_end)*1000
  end
  let settled_mv = (g_60 - g_track)*1000
  echo "ota_out_{$c}_v = $&o_rec"
  echo "reclose_{$c}_mv = $&reclose_mv"
  echo "settled_{$c}_mv = $&settled_mv"
end
.endc
.end
