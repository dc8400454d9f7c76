* le_bias output currents against output voltage
* Two copies of the cell, MSEL = 0 and MSEL = 1, awake; both IREF_LOOP pins swept together
* over VREF's range at the corners, 0.19 to 0.4 V, by one source, IREF_OTA held at VDD - 0.5 V
* (the OTA's diode). iref_loop_*_ua at 0.3 V; loop_*_pct: the current's full spread over the
* sweep against its value at 0.3 V; iref_ota_ua: the sink at VDD - 0.5 V; startup_na: the
* start-up branch at 0.3 V.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.param vdd=1.2
.temp 27
.include ../../build/xschem/le_bias.spice

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Ven_b en_b 0 0
Vlow low 0 0
Vhigh high 0 {vdd}
Xbias14 vdd 0 en en_b low iref_ota14 loop14 ok14 le_bias
Xbias31 vdd 0 en en_b high iref_ota31 loop31 ok31 le_bias
Vout out 0 0.3
Vloop14 loop14 out 0
Vloop31 loop31 out 0
Vota14 ota iref_ota14 0
Vota31 ota iref_ota31 0
Vdiode ota 0 {vdd-0.5}

.control
save all @n.xbias14.xmsu.nsg13_lv_pmos[ids]
dc Vout 0.19 0.4 0.01
let i14=i(Vloop14)
let i31=i(Vloop31)
let iref_loop_14_ua=i14[11]*1e6
let iref_loop_31_ua=i31[11]*1e6
let loop_14_pct=(vecmax(i14)-vecmin(i14))/i14[11]*100
let loop_31_pct=(vecmax(i31)-vecmin(i31))/i31[11]*100
let ratio=i31[11]/i14[11]
let iota=i(Vota14)
let iref_ota_ua=iota[11]*1e6
let isu=@n.xbias14.xmsu.nsg13_lv_pmos[ids]
let startup_na=abs(isu[11])*1e9
echo "iref_loop_14_ua = $&iref_loop_14_ua"
echo "iref_loop_31_ua = $&iref_loop_31_ua"
echo "loop_ratio = $&ratio"
echo "loop_14_pct = $&loop_14_pct"
echo "loop_31_pct = $&loop_31_pct"
echo "iref_ota_ua = $&iref_ota_ua"
echo "startup_na = $&startup_na"
.endc
.end
