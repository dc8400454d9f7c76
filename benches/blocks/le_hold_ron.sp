* le_hold S1 on-resistance against level
* TRACK high; OTA_OUT swept 0.15 to 0.9 V, G held 1 mV below it by a source whose current is
* S1's. ron_max_kohm: the largest on-resistance over the sweep; ron_*_kohm at 0.15, 0.5, 0.9 V.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.param vdd=1.2
.temp 27
.include ../../build/xschem/le_hold.spice

Vdd vdd 0 {vdd}
Vtrack track 0 {vdd}
Vtrack_b track_b 0 0
Vota ota_out 0 0.5
Vdrop ota_out g 1m
Xhold vdd 0 ota_out g track track_b le_hold

.control
dc Vota 0.15 0.9 0.01
let ron=1m/abs(i(Vdrop))
let ron_max_kohm=vecmax(ron)/1e3
let ron_015_kohm=ron[0]/1e3
let ron_05_kohm=ron[35]/1e3
let ron_09_kohm=ron[75]/1e3
echo "ron_max_kohm = $&ron_max_kohm"
echo "ron_015_kohm = $&ron_015_kohm"
echo "ron_05_kohm = $&ron_05_kohm"
echo "ron_09_kohm = $&ron_09_kohm"
.endc
.end
