* le_ota small signal into 6 pF
* Two copies biased alike: OUT returned to INN through 1 GH, INN held at AC ground by 1 F, and
* a 50 mV source in the return so that OUT rests at vcm + 50 mV = 0.5 V. The first copy takes
* 1 V AC on INP (gain, unity-gain frequency); the second takes 1 A AC into OUT with its inputs
* at AC ground (output resistance). dc_gain_db and rout_mohm at 10 Hz.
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
Vcm cm 0 {vcm}

Ibias1 ibias1 0 3.9u
Vinp1 inp1 cm dc 0 ac 1
Xota1 vdd 0 inp1 inn1 out1 ibias1 en le_ota
Cload1 out1 0 6p
Vshift1 out1 ret1 0.05
Lret1 ret1 inn1 1G
Cgnd1 inn1 0 1

Ibias2 ibias2 0 3.9u
Xota2 vdd 0 cm inn2 out2 ibias2 en le_ota
Cload2 out2 0 6p
Iout2 0 out2 dc 0 ac 1
Vshift2 out2 ret2 0.05
Lret2 ret2 inn2 1G
Cgnd2 inn2 0 1

.control
ac dec 20 10 100meg
meas ac dc_gain_db find vdb(out1) at=10
meas ac rout find vm(out2) at=10
meas ac ugf_hz when vdb(out1)=0 fall=1
meas ac phase_ugf find vp(out1) when vdb(out1)=0 fall=1
let rout_mohm=rout/1e6
let ugf_mhz=ugf_hz/1e6
let pm_deg=180+phase_ugf*180/pi
echo "dc_gain_db = $&dc_gain_db"
echo "rout_mohm = $&rout_mohm"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
