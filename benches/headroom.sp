LucidEcho headroom: saturation margins, switch resistance and the bias point
* Margins are vds - vdsat of MN and MP. The extracted stage renumbers its devices, so each
* is read from a sense finger (one 10 um finger of MN or MP) held by copies of the stage's
* own terminal voltages: same bias, same vdsat. The main/replica current ratio is 8 V(NS)/
* V(NSR), the footers being one finger size in deep triode; the stage current is 48 times
* the sense finger's, and MSP's resistance is its drop over that current. Switch resistance
* is the ratio of the 1 MHz signal across the selected switch to that across its RF, in
* normal operation.
.include ../design/spice/le_analog.sp
.include fixture.sp
.include static_controls.sp
.param sel50=0

vsupply vdd 0 {vdd}
vground vss 0 0
vsource src 0 dc 0 ac 1
xfixture src drv pin out vdds vdd vss le_fixture rs={200-150*sel50}
xdut pin out vdd vss vdds run run_b wide_b track track_b s200 s50 msel bias_ok le_analog

* sense fingers
esense_nd sense_nd 0 out 0 1
esense_ng sense_ng 0 pin 0 1
esense_ns sense_ns 0 xdut.xstage.ns 0 1
xsense_n sense_nd sense_ng sense_ns 0 sg13_lv_nmos w=10u l=0.5u ng=1 m=1
esense_pd sense_pd 0 out 0 1
esense_pg sense_pg 0 pin 0 1
esense_ps sense_ps 0 xdut.xstage.ps 0 1
xsense_p sense_pd sense_pg sense_ps sense_ps sg13_lv_pmos w=10u l=0.35u ng=1 m=1

.control
let margins = vector(2)
op
let margin_n = @n.xsense_n.nsg13_lv_nmos[vds] - @n.xsense_n.nsg13_lv_nmos[vdss]
let margin_p = abs(@n.xsense_p.nsg13_lv_pmos[vds]) - abs(@n.xsense_p.nsg13_lv_pmos[vdss])
let sat_200_mv = 1000*vecmin(margin_n)
if margin_p < margin_n
  let sat_200_mv = 1000*margin_p
end
let margins[0] = sat_200_mv
let g_200_v = v(xdut.g)
let vq_200_v = v(pin)
let vdds_200_v = v(vdds)
let hdr_200_vsd_mv = 1000*(v(vdd) - v(vdds))
let ratio_200 = 8*v(xdut.xstage.ns)/v(xdut.xstage.nsr)
let stage_200_ma = 48000*@n.xsense_n.nsg13_lv_nmos[ids]
let msp_200_ohm = (v(vdds) - v(xdut.xstage.ps))/(48*@n.xsense_n.nsg13_lv_nmos[ids])
print sat_200_mv g_200_v vq_200_v vdds_200_v hdr_200_vsd_mv ratio_200 stage_200_ma msp_200_ohm
ac lin 1 1e6 1e6
let ron_200_pct = 100*abs(v(xdut.xbank.r200_s) - v(pin))/abs(v(out) - v(xdut.xbank.r200_s))
print ron_200_pct

alterparam sel50=1
reset
op
let margin_n = @n.xsense_n.nsg13_lv_nmos[vds] - @n.xsense_n.nsg13_lv_nmos[vdss]
let margin_p = abs(@n.xsense_p.nsg13_lv_pmos[vds]) - abs(@n.xsense_p.nsg13_lv_pmos[vdss])
let sat_50_mv = 1000*vecmin(margin_n)
if margin_p < margin_n
  let sat_50_mv = 1000*margin_p
end
let margins[1] = sat_50_mv
let g_50_v = v(xdut.g)
let vq_50_v = v(pin)
let vdds_50_v = v(vdds)
let hdr_50_vsd_mv = 1000*(v(vdd) - v(vdds))
let ratio_50 = 8*v(xdut.xstage.ns)/v(xdut.xstage.nsr)
let stage_50_ma = 48000*@n.xsense_n.nsg13_lv_nmos[ids]
let msp_50_ohm = (v(vdds) - v(xdut.xstage.ps))/(48*@n.xsense_n.nsg13_lv_nmos[ids])
print sat_50_mv g_50_v vq_50_v vdds_50_v hdr_50_vsd_mv ratio_50 stage_50_ma msp_50_ohm
ac lin 1 1e6 1e6
let ron_50_pct = 100*abs(v(xdut.xbank.r50_s) - v(pin))/abs(v(out) - v(xdut.xbank.r50_s))
print ron_50_pct

let sat_margin_mv = vecmin(margins)
print sat_margin_mv
.endc
.end
