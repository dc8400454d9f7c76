* le_stage main-to-replica current ratio, both settings, G at the loop's value
* One stage a setting, awake: RUN at {vdd}, RUN_B at 0, WIDE_B at {vdd} (200 Ohm) or 0 (50 Ohm),
* G held at the replica loop's value at the corner (g_200, g_50, from the schematic's headroom
* bench). IN is tied to OUT through RF; OUT carries 2 pF and 5 kOhm returned through 10 uF, so
* no DC current; VREF takes the bias current; VDDS has its 100 nF; VMR is left to the replica.
* Ratio from the footer drops, as the extracted netlist renumbers devices but keeps net names:
* MFN (24 fingers) and MFNR (3 fingers) are one 10/0.13 finger with the same gate (RUN), source
* and body (VSS), in deep triode with a few mV across them, so I(main)/I(replica) is
* 8 V(NS)/V(NSR). `ratio` is printed for both settings; main_*_ma is the main branch's current,
* from the ground current less VREF's, split by the ratio.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.param vdd=1.2 g_200=0.351 g_50=0.408
.include ../../build/xschem/le_stage.spice

vsupply vdd 0 {vdd}
vrun run 0 {vdd}
vrunb run_b 0 0

* 200 Ohm setting: MSHW and MSRW open
vg200 g200 0 {g_200}
vss200 vss200 0 0
x200 in200 out200 vdd vss200 vdds200 g200 vmr200 vref200 run run_b vdd le_stage
rf200 in200 out200 2.2k
cl200 out200 0 2p
rl200 out200 ret200 5k
cr200 ret200 0 10u
cb200 vdds200 0 100n
iref200 vdd vref200 5.6u

* 50 Ohm setting: both header sections
vg50 g50 0 {g_50}
vss50 vss50 0 0
x50 in50 out50 vdd vss50 vdds50 g50 vmr50 vref50 run run_b 0 le_stage
rf50 in50 out50 550
cl50 out50 0 2p
rl50 out50 ret50 5k
cr50 ret50 0 10u
cb50 vdds50 0 100n
iref50 vdd vref50 28u

.control
op
let ratio_200 = 8*v(x200.ns)/v(x200.nsr)
let ratio_50 = 8*v(x50.ns)/v(x50.nsr)
let main_200_ma = 1000*(abs(i(vss200)) - 5.6e-6)*ratio_200/(ratio_200 + 1)
let main_50_ma = 1000*(abs(i(vss50)) - 28e-6)*ratio_50/(ratio_50 + 1)
let ns_200_mv = 1000*v(x200.ns)
let ns_50_mv = 1000*v(x50.ns)
echo "ratio = $&ratio_200"
echo "ratio = $&ratio_50"
echo "ratio_200 = $&ratio_200"
echo "ratio_50 = $&ratio_50"
echo "main_200_ma = $&main_200_ma"
echo "main_50_ma = $&main_50_ma"
echo "ns_200_mv = $&ns_200_mv"
echo "ns_50_mv = $&ns_50_mv"
.endc
.end
