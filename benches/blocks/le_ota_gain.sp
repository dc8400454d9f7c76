* le_ota open-loop DC gain against output level
* INN held at the common mode vcm, INP swept 50 mV either side of it in 20 uV steps; IBIAS pulled by
* 3.9 uA (IREF_OTA at tt). The gain is the slope of OUT against INP. gain_*_db at OUT = 0.15 and 0.5 V;
* out_lo_35_v and out_hi_35_v bound the output range with at least 35 dB.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.param vdd=1.2
.temp 27
.param vcm=0.45
.include ../../build/xschem/le_ota.spice

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Ibias ibias 0 3.9u
Vinn inn 0 {vcm}
Vdiff inp inn 0
Xota vdd 0 inp inn out ibias en le_ota
Cload out 0 6p

.control
dc Vdiff -0.05 0.05 20u
let gain_db=db(deriv(v(out)))
meas dc gain_015_db find gain_db when v(out)=0.15
meas dc gain_05_db find gain_db when v(out)=0.5
meas dc out_lo_35_v find v(out) when gain_db=35 rise=1
meas dc out_hi_35_v find v(out) when gain_db=35 fall=last
echo "gain_015_db = $&gain_015_db"
echo "gain_05_db = $&gain_05_db"
echo "out_lo_35_v = $&out_lo_35_v"
echo "out_hi_35_v = $&out_hi_35_v"
.endc
.end
