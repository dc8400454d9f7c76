* le_ota at the replica loop's operating point, ss_cold: saturation margins and DC gain
* Two copies, one a setting: INP at the loop's common mode (VMR = VREF), OUT returned to INN
* through 1 GH with a source of G - vcm, so OUT rests at the loop's G and both inputs at vcm;
* INN held at AC ground by 1 F, 1 V AC on INP, 6 pF on OUT (C_H and the header gate).
* IBIAS is le_bias's IREF_OTA at this corner. sat_*_mv: vds - vdsat of each device from its
* operating point (M1 on the mirror side, M2 and M4 on the output side, MT the tail).
* gain_*_db: OUT over INP at 10 Hz. VMR and G from the headroom bench at this corner.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ss
.param vdd=1.14
.temp 0
.param ibias=2.95u
.param vcm_200=0.306 g_200=0.227
.param vcm_50=0.376 g_50=0.283
.include ../../build/xschem/le_ota.spice

Vdd vdd 0 {vdd}
Ven en 0 {vdd}

Ibias200 ib200 0 {ibias}
Vinp200 inp200 0 dc {vcm_200} ac 1
Xota200 vdd 0 inp200 inn200 out200 ib200 en le_ota
Cload200 out200 0 6p
Vshift200 out200 ret200 {g_200-vcm_200}
Lret200 ret200 inn200 1G
Cgnd200 inn200 0 1

Ibias50 ib50 0 {ibias}
Vinp50 inp50 0 dc {vcm_50} ac 1
Xota50 vdd 0 inp50 inn50 out50 ib50 en le_ota
Cload50 out50 0 6p
Vshift50 out50 ret50 {g_50-vcm_50}
Lret50 ret50 inn50 1G
Cgnd50 inn50 0 1

.control
op
let out_200_v = v(out200)
let out_50_v = v(out50)
let cs_200_v = v(xota200.cs)
let cs_50_v = v(xota50.cs)
let sat_m1_200_mv = 1000*(abs(@n.xota200.xm1.nsg13_hv_pmos[vds]) - abs(@n.xota200.xm1.nsg13_hv_pmos[vdss]))
let sat_m2_200_mv = 1000*(abs(@n.xota200.xm2.nsg13_hv_pmos[vds]) - abs(@n.xota200.xm2.nsg13_hv_pmos[vdss]))
let sat_m4_200_mv = 1000*(@n.xota200.xm4.nsg13_hv_nmos[vds] - @n.xota200.xm4.nsg13_hv_nmos[vdss])
let sat_mt_200_mv = 1000*(abs(@n.xota200.xmt.nsg13_hv_pmos[vds]) - abs(@n.xota200.xmt.nsg13_hv_pmos[vdss]))
let sat_m1_50_mv = 1000*(abs(@n.xota50.xm1.nsg13_hv_pmos[vds]) - abs(@n.xota50.xm1.nsg13_hv_pmos[vdss]))
let sat_m2_50_mv = 1000*(abs(@n.xota50.xm2.nsg13_hv_pmos[vds]) - abs(@n.xota50.xm2.nsg13_hv_pmos[vdss]))
let sat_m4_50_mv = 1000*(@n.xota50.xm4.nsg13_hv_nmos[vds] - @n.xota50.xm4.nsg13_hv_nmos[vdss])
let sat_mt_50_mv = 1000*(abs(@n.xota50.xmt.nsg13_hv_pmos[vds]) - abs(@n.xota50.xmt.nsg13_hv_pmos[vdss]))
echo "out_200_v = $&out_200_v"
echo "cs_200_v = $&cs_200_v"
echo "sat_m1_200_mv = $&sat_m1_200_mv"
echo "sat_m2_200_mv = $&sat_m2_200_mv"
echo "sat_m4_200_mv = $&sat_m4_200_mv"
echo "sat_mt_200_mv = $&sat_mt_200_mv"
echo "out_50_v = $&out_50_v"
echo "cs_50_v = $&cs_50_v"
echo "sat_m1_50_mv = $&sat_m1_50_mv"
echo "sat_m2_50_mv = $&sat_m2_50_mv"
echo "sat_m4_50_mv = $&sat_m4_50_mv"
echo "sat_mt_50_mv = $&sat_mt_50_mv"
ac dec 20 10 100meg
meas ac gain_200_db find vdb(out200) at=10
meas ac gain_50_db find vdb(out50) at=10
echo "gain_200_db = $&gain_200_db"
echo "gain_50_db = $&gain_50_db"
.endc
.end
