LucidEcho le_slew: a wake into a changed setting, VDDS pulled to the copy's level
* Wake into a changed setting (new_50 = 1: 200 to 50 Ohm, 0: 50 to 200), S1 open, G held at the old level, VDDS from the old level, SLEW 1 ns after RUN (t = 0); 5 MHz tone, 5 mV at the pin.
.include ../../design/spice/le_analog.sp
.include ../fixture.sp
.param new_50=1 sel50=0 track=1 gold=0.4 vdds_ic=0.7 tone=10m pin_ic=0.3 rtie=1e8
.csparam new50={new_50}
* Final level and static gain: the new setting with G at the same held level. Gains: the
* coupling capacitor from the old pin level (gain_*_gap_db), then from the new (*_vdds_db).

vsupply vdd 0 {vdd}
vground vss 0 0
vsource src 0 dc 0 ac 1 sin(0 {tone} 5e6)
xfixture src drv pin out vdds vdd vss le_fixture rs={200-150*new_50}
xdut pin out vdd vss vdds run run_b wide_b track track_b s200 s50 msel slew slew_b bias_ok le_analog
* G has no DC path with S1 open: 100 MOhm to its held level in the transient, 1 Ohm at the
* operating point of the final state
vgold g_level 0 {gold}
rtie g_level xdut.g {rtie}
.ic v(vdds)={vdds_ic} v(pin)={pin_ic}

* control bits through 100 Ohm, as from logic cells; SLEW's step is low at every operating point
vrun run_level 0 {vdd}
rrun run_level run 100
vrun_b run_b_level 0 0
rrun_b run_b_level run_b 100
vwide_b wide_b_level 0 {vdd*(1-sel50)}
rwide_b wide_b_level wide_b 100
vtrack track_level 0 {vdd*track}
rtrack track_level track 100
vtrack_b track_b_level 0 {vdd*(1-track)}
rtrack_b track_b_level track_b 100
vs200 s200_level 0 {vdd*(1-sel50)}
rs200 s200_level s200 100
vs50 s50_level 0 {vdd*sel50}
rs50 s50_level s50 100
vmsel msel_level 0 {vdd*sel50}
rmsel msel_level msel 100
vslew slew_level 0 pwl(0 0 1n 0 2n {vdd})
rslew slew_level slew 100
vslew_b slew_b_level 0 pwl(0 {vdd} 1n {vdd} 2n 0)
rslew_b slew_b_level slew_b 100

.control
* the old setting, its loop closed: G and VDDS before the sleep
let old50 = 1 - new50
alterparam sel50 = $&old50
alterparam track = 1
reset
op
let vq = v(vdds)
let bad = (vq lt 0.45) + (vq gt 1.0) + (v(xdut.g) lt 0.15) + (v(xdut.g) gt 0.75)
if bad gt 0
  reset
  option gminsteps=100
  op
end
let tmp = v(xdut.g)
set g_old = "$&tmp"
let tmp = v(vdds)
set vdds_old = "$&tmp"
let tmp = v(pin)
set vq_old = "$&tmp"
* the new setting with S1 open and G at the old level: the final state of the transient
alterparam track = 0
alterparam gold = $g_old
alterparam vdds_ic = $vdds_old
alterparam pin_ic = $vq_old
alterparam sel50 = $&new50
alterparam rtie = 1
reset
op
* Where gmin stepping fails, source stepping can miss this point and ngspice falls back to a
* transient op that leaves VDDS anywhere (0.18 V at tt); the spice3 gmin stepping then finds it
let vq = v(vdds)
let bad = (vq lt 0.45) + (vq gt 1.0) + (abs(v(xdut.g) - $g_old) gt 1m)
if bad gt 0
  reset
  option gminsteps=100
  op
  let vq = v(vdds)
  let bad = (vq lt 0.45) + (vq gt 1.0) + (abs(v(xdut.g) - $g_old) gt 1m)
  if bad gt 0
    reset
    option gminsteps=0
    op
  end
end
let tmp = v(vdds)
set vdds_final = "$&tmp"
let tmp = v(pin)
set vq_final = "$&tmp"
let tmp = v(out)
set vout_final = "$&tmp"
let tmp = v(xdut.g)
set g_final = "$&tmp"
reset
ac lin 1 5e6 5e6
let tmp = db(v(out)/v(pin))
if (tmp lt 15) + (tmp gt 25) gt 0
  reset
  option gminsteps=100
  ac lin 1 5e6 5e6
  let tmp = db(v(out)/v(pin))
end
set gain_static = "$&tmp"
alterparam rtie = 1e8
reset

save v(vdds) v(pin) v(out) v(xdut.g) v(xdut.xslew.vddm) v(xdut.xslew.arm) v(xdut.xslew.done) v(xdut.xslew.dir) @n.xdut.xslew.xmpu.nsg13_hv_pmos[ids] @n.xdut.xslew.xmpd.nsg13_lv_nmos[ids]
* case 0: the coupling capacitor at the old pin level; case 1: at the new one
foreach case 0 1
  if $case eq 1
    alterparam pin_ic = $vq_final
    reset
  end
  tran 0.2n 3u 0 0.49n
  if $case eq 0
    let vdds_old_v = $vdds_old
    let vdds_final_v = $vdds_final
    let g_old_v = $g_old
    let vdds_start_v = v(vdds)[0]
    let up = vdds_final_v gt vdds_start_v
    if up
      let level = vdds_final_v - 5m
      meas tran t_in5 when v(vdds)=$&level rise=1
      meas tran vdds_peak max v(vdds)
      let overshoot_mv = 1000*(vdds_peak - vdds_final_v)
    else
      let level = vdds_final_v + 5m
      meas tran t_in5 when v(vdds)=$&level fall=1
      meas tran vdds_peak min v(vdds)
      let overshoot_mv = 1000*(vdds_final_v - vdds_peak)
    end
    let vdds_in5_us = 1e6*t_in5
    let err = abs(v(vdds) - vdds_final_v)
    let vdds_last_out5_us = 1e6*vecmax((err gt 5m)*time)
    meas tran ipu max @n.xdut.xslew.xmpu.nsg13_hv_pmos[ids]
    meas tran ipd max @n.xdut.xslew.xmpd.nsg13_lv_nmos[ids]
    let pull_up_ma = 1000*abs(ipu)
    let pull_down_ma = 1000*abs(ipd)
    meas tran t_arm when v(xdut.xslew.arm)=0.6 rise=1
    meas tran t_done when v(xdut.xslew.done)=0.6 rise=1
    let arm_us = 1e6*t_arm
    let pull_stop_us = 1e6*t_done
    meas tran vddm_at_arm find v(xdut.xslew.vddm) at=$&t_arm
    meas tran vdds_end find v(vdds) at=2.99u
    meas tran g_end find v(xdut.g) at=2.99u
    meas tran g_min min v(xdut.g)
    meas tran g_max max v(xdut.g)
    let vddm_err_mv = 1000*(vddm_at_arm - vdds_final_v)
    let vdds_end_err_mv = 1000*(vdds_end - vdds_final_v)
    let g_move_mv = 1000*(g_end - g_old_v)
    let g_span_mv = 1000*(g_max - g_min)
    let dir_up = v(xdut.xslew.dir)[length(time)-1] gt 0.6
    print vdds_start_v vdds_final_v dir_up arm_us vddm_err_mv vdds_in5_us vdds_last_out5_us overshoot_mv pull_up_ma pull_down_ma pull_stop_us vdds_end_err_mv g_move_mv g_span_mv
  end
  meas tran pin_1p5 find v(pin) at=1.5u
  meas tran out_1p5 find v(out) at=1.5u
  print pin_1p5 out_1p5
  * gain from 5 MHz components over two cycles centred on 1.5 and 2.0 us
  linearize v(out) v(pin)
  let ws = sin(2*pi*5e6*time)
  let wc = cos(2*pi*5e6*time)
  let dt = time[1] - time[0]
  foreach tc 1.5 2.0
    let i0 = floor(($tc*1e-6 - 200e-9 - time[0])/dt)
    let i1 = i0 + floor(400e-9/dt) - 1
    * each window less its own straight line: VDDS's ramp would leak into the sine term
    let tw = time[i0,i1] - mean(time[i0,i1])
    let xo = v(out)[i0,i1] - mean(v(out)[i0,i1])
    let xo = xo - tw*mean(xo*tw)/mean(tw*tw)
    let xp = v(pin)[i0,i1] - mean(v(pin)[i0,i1])
    let xp = xp - tw*mean(xp*tw)/mean(tw*tw)
    let os = mean(xo*ws[i0,i1])
    let oc = mean(xo*wc[i0,i1])
    let ps = mean(xp*ws[i0,i1])
    let pc = mean(xp*wc[i0,i1])
    let g = 10*log10((os*os + oc*oc)/(ps*ps + pc*pc)) - $gain_static
    set gtxt = "$&g"
    if $case eq 0
      if $tc eq 1.5
        set gap_1p5 = $gtxt
      else
        set gap_2p0 = $gtxt
      end
    else
      if $tc eq 1.5
        set gapv_1p5 = $gtxt
      else
        set gapv_2p0 = $gtxt
      end
    end
  end
end
let gain_1p5_gap_db = $gap_1p5
let gain_2p0_gap_db = $gap_2p0
let gain_1p5_gap_vdds_db = $gapv_1p5
let gain_2p0_gap_vdds_db = $gapv_2p0
print gain_1p5_gap_db gain_2p0_gap_db gain_1p5_gap_vdds_db gain_2p0_gap_vdds_db
.endc
.end
