* le_stage main-to-replica current ratio, both settings, G = GR at the loop's value
* One stage a setting, awake: RUN at {vdd}, RUN_B at 0, WIDE_B at {vdd} (200 Ohm) or 0 (50 Ohm),
* G and GR held at the replica loop's value at the corner (g_200, g_50, from the schematic's
* headroom bench), as in the loop with S1 closed. IN is tied to OUT through RF; OUT carries 2 pF
* and 5 kOhm returned through 10 uF, so no DC current; VREF's current comes from ground, not
* from the stage's supply; VDDS has its 100 nF; VMR is left to the replica.
* Read from currents: each stage has its own VDD source, which carries only the main and the
* replica branch. Three operating points of the same sample (mismatch is kept across alter):
* both headers on; the replica's gate GR at VDD, so the supply carries the main branch alone;
* G at VDD, the replica alone. The branches share only ideal sources, so the two single
* currents add up to the first (split_ppm is the difference, a check on the reading).
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.param vdd=1.2 g_200=0.411 g_50=0.416
.include ../../build/xschem/le_stage.spice

vrun run 0 {vdd}
vrunb run_b 0 0
vwide wide 0 {vdd}

* 200 Ohm setting: MSHW and MSRW open
vdd200 vdd200 0 {vdd}
vg200 g200 0 {g_200}
vgr200 gr200 0 {g_200}
x200 in200 out200 vdd200 0 vdds200 g200 gr200 vmr200 vref200 run run_b wide le_stage
rf200 in200 out200 2.2k
cl200 out200 0 2p
rl200 out200 ret200 5k
cr200 ret200 0 10u
cb200 vdds200 0 100n
iref200 0 vref200 16.8u

* 50 Ohm setting: both header sections
vdd50 vdd50 0 {vdd}
vg50 g50 0 {g_50}
vgr50 gr50 0 {g_50}
x50 in50 out50 vdd50 0 vdds50 g50 gr50 vmr50 vref50 run run_b 0 le_stage
rf50 in50 out50 550
cl50 out50 0 2p
rl50 out50 ret50 5k
cr50 ret50 0 10u
cb50 vdds50 0 100n
iref50 0 vref50 84u

.control
* vectors live in their plot: carry the currents to the next op as variables
op
let t = -i(vdd200)
set both_200 = $&t
let t = -i(vdd50)
set both_50 = $&t
let t = v(vdd200)
set vdd_v = $&t
let t = v(g200)
set g200_v = $&t
let t = v(g50)
set g50_v = $&t
* main branch alone: replica headers off
alter @vgr200[dc] = $vdd_v
alter @vgr50[dc] = $vdd_v
op
let t = -i(vdd200)
set main_200 = $&t
let t = -i(vdd50)
set main_50 = $&t
* replica alone: main headers off
alter @vgr200[dc] = $g200_v
alter @vgr50[dc] = $g50_v
alter @vg200[dc] = $vdd_v
alter @vg50[dc] = $vdd_v
op
let rep_200 = -i(vdd200)
let rep_50 = -i(vdd50)
let ratio_200 = $main_200/rep_200
let ratio_50 = $main_50/rep_50
let main_200_ma = 1000*$main_200
let main_50_ma = 1000*$main_50
let split_200_ppm = 1e6*($both_200 - $main_200 - rep_200)/$both_200
let split_50_ppm = 1e6*($both_50 - $main_50 - rep_50)/$both_50
echo "ratio = $&ratio_200"
echo "ratio = $&ratio_50"
echo "ratio_200 = $&ratio_200"
echo "ratio_50 = $&ratio_50"
echo "main_200_ma = $&main_200_ma"
echo "main_50_ma = $&main_50_ma"
echo "split_200_ppm = $&split_200_ppm"
echo "split_50_ppm = $&split_50_ppm"
.endc
.end
