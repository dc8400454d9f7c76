LucidEcho stab: phase margins of the replica bias loop and the shunt-feedback loop
* Each loop is broken by a Tian probe (a 0 V source with a current injection at its
* driving side) and measured with two AC runs: at G between le_hold and the headers,
* and at IN between le_fbbank and the stage. The leaves are wired as in le_analog.
* The margin is the least over every 0 dB crossing; a loop whose low-frequency
* phase shows positive feedback prints -180.
.include fixture.sp
.include static_controls.sp
.param sel50=0
.param inject_g=1
.param inject_in=0

vsupply vdd 0 {vdd}
vground vss 0 0
vsource src 0 dc 0
xfixture src drv pin out vdds vdd vss le_fixture rs={200-150*sel50}

xstage pin out vdd vss vdds g_load vmr vref run run_b wide_b le_stage
xbank bank_in out s200 s50 vss le_fbbank
xbias vdd vss run run_b msel iota vref bias_ok le_bias
xota vdd vss vmr vref ota_out iota run le_ota
xhold vdd vss ota_out g_drive track track_b le_hold
cw_in pin vss 60f
cw_out out vss 60f
cw_g g_load vss 20f

* probes: g_drive -> g_load, bank_in -> pin
vprobe_g g_drive g_load dc 0 ac {inject_g}
iprobe_g 0 g_drive dc 0 ac 0
vprobe_in bank_in pin dc 0 ac {inject_in}
iprobe_in 0 bank_in dc 0 ac 0

.control
let pm_loop = vector(2)
let pm_stage = vector(2)
let setting = 0
while setting < 2
  if setting = 1
    alterparam sel50=1
    reset
  end

  * replica loop at G
  alter vprobe_g acmag=1
  alter iprobe_g acmag=0
  alter vprobe_in acmag=0
  alter iprobe_in acmag=0
  ac dec 20 10 1e9
  let va = v(g_drive)
  let ia = i(vprobe_g)
  set first = $curplot
  alter vprobe_g acmag=0
  alter iprobe_g acmag=1
  ac dec 20 10 1e9
  let vb = v(g_drive)
  let ib = i(vprobe_g)
  let tl = -1/(1 - 1/(2*({$first}.ia*vb - {$first}.va*ib) + {$first}.va + ib))
  let tl_db = real(db(tl))
  let tl_ph = 180/pi*cph(tl)
  let pm_loop[setting] = 360
  let k = 1
  while k < length(tl_db)
    if tl_db[k-1]*tl_db[k] <= 0
      if 180 + tl_ph[k] < pm_loop[setting]
        let pm_loop[setting] = 180 + tl_ph[k]
      end
    end
    let k = k + 1
  end
  if abs(tl_ph[0]) > 90
    let pm_loop[setting] = -180
  end

  * shunt-feedback loop at IN
  alter vprobe_g acmag=0
  alter iprobe_g acmag=0
  alter vprobe_in acmag=1
  alter iprobe_in acmag=0
  ac dec 20 1e3 1e10
  let va = v(bank_in)
  let ia = i(vprobe_in)
  set first = $curplot
  alter vprobe_in acmag=0
  alter iprobe_in acmag=1
  ac dec 20 1e3 1e10
  let vb = v(bank_in)
  let ib = i(vprobe_in)
  let ts = -1/(1 - 1/(2*({$first}.ia*vb - {$first}.va*ib) + {$first}.va + ib))
  let ts_db = real(db(ts))
  let ts_ph = 180/pi*cph(ts)
  let pm_stage[setting] = 360
  let k = 1
  while k < length(ts_db)
    if ts_db[k-1]*ts_db[k] <= 0
      if 180 + ts_ph[k] < pm_stage[setting]
        let pm_stage[setting] = 180 + ts_ph[k]
      end
    end
    let k = k + 1
  end
  if abs(ts_ph[0]) > 90
    let pm_stage[setting] = -180
  end

  let setting = setting + 1
end

let pm_loop_200_deg = pm_loop[0]
let pm_loop_50_deg = pm_loop[1]
let pm_stage_200_deg = pm_stage[0]
let pm_stage_50_deg = pm_stage[1]
let pm_loop_deg = vecmin(pm_loop)
let pm_stage_deg = vecmin(pm_stage)
print pm_loop_200_deg pm_loop_50_deg pm_stage_200_deg pm_stage_50_deg
print pm_loop_deg pm_stage_deg
.endc
.end
