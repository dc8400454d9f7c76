* le_hold beside le_ota: charge injection and hold drift of G over 50 us of sleep, ff_hot
* Four copies, G at the loop's level in each setting. Awake, the OTA drives G through S1 with
* INN at the loop's common mode vcm and INP = vcm + 0.3 (g0 - G), the replica's inverting
* gain, so G settles near g0. TRACK falls at 2 us (1 ns edges), EN 5 ns later; IBIAS stops over
* 0.1 us, and from 2.005 to 3 us one input falls to 0 V while the other stays (INP in the
* *_inp copies, INN in the *_inn ones), so the powered-down OTA is pushed either way. G also
* carries 1 pF for the header gate; the header's own coupling step is not in this deck.
* step_*_mv: G at 3 us less its average over 1.9 to 2 us. drift_*_mv: G at 53 us less G at
* 3 us, 50 us of sleep. ota_out_*_v: where the sleeping OTA leaves OTA_OUT, at 53 us.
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
Vtrack track 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
Vtrack_b track_b 0 pwl(0 0 2u 0 2.001u {vdd})
Ven en 0 pwl(0 {vdd} 2.005u {vdd} 2.006u 0)
Vg0_200 g0_200 0 {g0_200}
Vg0_50 g0_50 0 {g0_50}

.subckt hold_cell vdd en track track_b g0 g o vcm=0.2 fall_p=1 fall_n=0 ibias=2.5u
Ibias ib 0 pwl(0 {ibias} 2.005u {ibias} 2.105u 0)
Vinn inn 0 pwl(0 {vcm} 2.005u {vcm} 3u {vcm*(1-fall_n)})
Vinp0 m 0 pwl(0 {vcm} 2.005u {vcm} 3u {vcm*(1-fall_p)})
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
tran 1n 53u 0 20n
foreach c 200p 200n 50p 50n
  meas tran g_track avg v(g$c) from=1.9u to=2u
  meas tran g_open find v(g$c) at=3u
  meas tran g_end find v(g$c) at=53u
  meas tran o_end find v(o$c) at=53u
  let step_mv = (g_open - g_track)*1000
  let drift_mv = (g_end - g_open)*1000
  echo "g_{$c}_v = $&g_track"
  echo "step_{$c}_mv = $&step_mv"
  echo "drift_{$c}_mv = $&drift_mv"
  echo "ota_out_{$c}_v = $&o_end"
end
.endc
.end
