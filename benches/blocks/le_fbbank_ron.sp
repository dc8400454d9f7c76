* le_fbbank switch on-resistance as a share of RF
* One bank a setting, IN and OUT at that setting's Vq at the corner, the selected gate at {vdd}
* and the other at 0. A 1 V AC drive on OUT pushes a small current through the branch to IN,
* held AC-grounded. Share at 5 MHz: |V(R_S) - V(IN)| / |V(OUT) - V(R_S)|; ron_pct is the
* larger of the two settings.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.param vdd=1.2 vq_200=0.249 vq_50=0.331
.include ../../build/xschem/le_fbbank.spice

* 200 Ohm setting
Vin200 in200 0 dc {vq_200}
Vout200 out200 0 dc {vq_200} ac 1
Vs200 s200 0 {vdd}
Xb200 in200 out200 s200 0 0 le_fbbank
* 50 Ohm setting
Vin50 in50 0 dc {vq_50}
Vout50 out50 0 dc {vq_50} ac 1
Vs50 s50 0 {vdd}
Xb50 in50 out50 0 s50 0 le_fbbank

.control
ac lin 1 5e6 5e6
let ron_200_pct = 100*abs(v(xb200.r200_s) - v(in200))/abs(v(out200) - v(xb200.r200_s))
let ron_50_pct = 100*abs(v(xb50.r50_s) - v(in50))/abs(v(out50) - v(xb50.r50_s))
let ron_pct = ron_200_pct
if ron_50_pct > ron_200_pct
  let ron_pct = ron_50_pct
end
echo "ron_200_pct = $&ron_200_pct"
echo "ron_50_pct = $&ron_50_pct"
echo "ron_pct = $&ron_pct"
.endc
.end
