LucidEcho headroom: saturation margins, switch resistance and the bias point
* Margins are vds - vdsat of MN and MP from the device operating points (schematic
* names). Switch resistance is the ratio of the 1 MHz signal across the selected
* switch to that across its RF, in normal operation.
.include ../design/spice/le_analog.sp
.include fixture.sp
.include static_controls.sp
.param sel50=0

vsupply vdd 0 {vdd}
vground vss 0 0
vsource src 0 dc 0 ac 1
xfixture src drv pin out vdds vdd vss le_fixture rs={200-150*sel50}
xdut pin out vdd vss vdds run run_b wide_b track track_b s200 s50 msel bias_ok le_analog

.control
let margins = vector(2)
op
let margin_n = @n.xdut.xstage.xmn.nsg13_lv_nmos[vds] - @n.xdut.xstage.xmn.nsg13_lv_nmos[vdss]
let margin_p = abs(@n.xdut.xstage.xmp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xstage.xmp.nsg13_lv_pmos[vdss])
let sat_200_mv = 1000*vecmin(margin_n)
if margin_p < margin_n
  let sat_200_mv = 1000*margin_p
end
let margins[0] = sat_200_mv
let g_200_v = v(xdut.g)
let vq_200_v = v(pin)
let vdds_200_v = v(vdds)
let hdr_200_vsd_mv = 1000*(v(vdd) - v(vdds))
let ratio_200 = @n.xdut.xstage.xmn.nsg13_lv_nmos[ids]/@n.xdut.xstage.xmnr.nsg13_lv_nmos[ids]
let stage_200_ma = 1000*@n.xdut.xstage.xmn.nsg13_lv_nmos[ids]
print sat_200_mv g_200_v vq_200_v vdds_200_v hdr_200_vsd_mv ratio_200 stage_200_ma
ac lin 1 1e6 1e6
let ron_200_pct = 100*abs(v(xdut.xbank.r200_s) - v(pin))/abs(v(out) - v(xdut.xbank.r200_s))
print ron_200_pct

alterparam sel50=1
reset
op
let margin_n = @n.xdut.xstage.xmn.nsg13_lv_nmos[vds] - @n.xdut.xstage.xmn.nsg13_lv_nmos[vdss]
let margin_p = abs(@n.xdut.xstage.xmp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xstage.xmp.nsg13_lv_pmos[vdss])
let sat_50_mv = 1000*vecmin(margin_n)
if margin_p < margin_n
  let sat_50_mv = 1000*margin_p
end
let margins[1] = sat_50_mv
let g_50_v = v(xdut.g)
let vq_50_v = v(pin)
let vdds_50_v = v(vdds)
let hdr_50_vsd_mv = 1000*(v(vdd) - v(vdds))
let ratio_50 = @n.xdut.xstage.xmn.nsg13_lv_nmos[ids]/@n.xdut.xstage.xmnr.nsg13_lv_nmos[ids]
let stage_50_ma = 1000*@n.xdut.xstage.xmn.nsg13_lv_nmos[ids]
print sat_50_mv g_50_v vq_50_v vdds_50_v hdr_50_vsd_mv ratio_50 stage_50_ma
ac lin 1 1e6 1e6
let ron_50_pct = 100*abs(v(xdut.xbank.r50_s) - v(pin))/abs(v(out) - v(xdut.xbank.r50_s))
print ron_50_pct

let sat_margin_mv = vecmin(margins)
print sat_margin_mv
.endc
.end
