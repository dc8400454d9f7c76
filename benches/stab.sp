LucidEcho stab: phase margins of the replica bias loop and the shunt-feedback loop
* Each loop is broken by a Tian probe (a 0 V source with a current injection at its
* driving side) and measured with two AC runs: at GR, between OTA_OUT and the replica
* headers, with S1 closed and open (the reconnect delay), and at IN between le_fbbank and
* the stage. The leaves are wired as in le_analog.
* The margin is the least over every 0 dB crossing. A loop fails its row (its margin
* prints -180) when its low-frequency phase shows positive feedback, when it has no 0 dB
* crossing, or when its gain is under its floor. The replica loop's floor is 30 dB at
* 10 Hz. The stage loop's is taken at 5 MHz, where it is gm (RL' || (RF + Rs)) Rs/(Rs + RF),
* only a few dB for a matched stage: the floor is the gm at which Zin reaches the S11
* limit, with RL' of the noise budget (4.7 mS with 2.22 kOhm, 16.5 mS with 0.78 kOhm:
* -6.9 and -6.7 dB).
.include fixture.sp
.include static_controls.sp
.param sel50=0
.param inject_g=1
.param inject_in=0
.csparam vdd={vdd}

vsupply vdd 0 {vdd}
vground vss 0 0
vsource src 0 dc 0
xfixture src drv pin out vdds vdd vss le_fixture rs={200-150*sel50}

xstage pin out vdd vss vdds g vmr_gate vmr vref run run_b wide_b le_stage
xbank bank_in out s200 s50 vss le_fbbank
xbias vdd vss run run_b msel iota vref bias_ok le_bias
xota vdd vss vmr vref ota_out iota run le_ota
xhold vdd vss ota_out g track track_b le_hold
* le_analog's estimated route loads
cw_in pin vss 24f
cw_out out vss 26f
cw_in_out pin out 0.2f
cw_g g vss 20f
cw_gr vmr_gate vss 10f
* With S1 open G has no DC path. 100 MOhm to OTA_OUT gives it the held level within 0.6 mV
* at 85 C; 1 TOhm left G 0.2 V high on junction leakage and gmin, 1 GOhm 5 mV.
rtie g ota_out 1e8

* probes: ota_out -> vmr_gate (the replica headers' gate GR), bank_in -> pin
vprobe_g ota_out vmr_gate dc 0 ac {inject_g}
iprobe_g 0 ota_out dc 0 ac 0
vprobe_in bank_in pin dc 0 ac {inject_in}
iprobe_in 0 bank_in dc 0 ac 0

.control
let pm_loop = vector(2)
let pm_open = vector(2)
let pm_closed = vector(2)
let g_tie = vector(2)
let vdd_now = vdd
let pm_stage = vector(2)
let gain_loop = vector(2)
let gain_stage = vector(2)
let band_stage = vector(2)
let stage_floor = vector(2)
let stage_floor[0] = -6.9
let stage_floor[1] = -6.7
let setting = 0
while setting < 2
  if setting = 1
    alterparam sel50=1
    reset
  end

  * replica loop at GR, S1 closed and then open
  let hold = 0
  while hold < 2
    if hold = 1
      alter vtrack dc = 0
      alter vtrack_b dc = $&vdd_now
    end
    alter vprobe_g acmag=1
    alter iprobe_g acmag=0
    alter vprobe_in acmag=0
    alter iprobe_in acmag=0
    op
    if hold = 1
      let g_tie[setting] = 1000*(v(g) - v(ota_out))
    end
    ac dec 20 10 1e9
    let va = v(ota_out)
    let ia = i(vprobe_g)
    set first = $curplot
    alter vprobe_g acmag=0
    alter iprobe_g acmag=1
    ac dec 20 10 1e9
    let vb = v(ota_out)
    let ib = i(vprobe_g)
    let tl = -1/(1 - 1/(2*({$first}.ia*vb - {$first}.va*ib) + {$first}.va + ib))
    let tl_db = real(db(tl))
    let tl_ph = 180/pi*cph(tl)
    let margin = 360
    let k = 1
    while k < length(tl_db)
      if tl_db[k-1]*tl_db[k] <= 0
        if 180 + tl_ph[k] < margin
          let margin = 180 + tl_ph[k]
        end
      end
      let k = k + 1
    end
    if margin = 360
      echo "replica loop, setting $&setting, S1 state $&hold: no 0 dB crossing"
      let margin = -180
    end
    if tl_db[0] < 30
      echo "replica loop, setting $&setting, S1 state $&hold: gain at 10 Hz under its 30 dB floor"
      let margin = -180
    end
    if abs(tl_ph[0]) > 90
      echo "replica loop, setting $&setting, S1 state $&hold: positive feedback"
      let margin = -180
    end
    if hold = 0
      let gain_loop[setting] = tl_db[0]
      let pm_closed[setting] = margin
      let pm_loop[setting] = margin
    else
      let pm_open[setting] = margin
      if tl_db[0] < gain_loop[setting]
        let gain_loop[setting] = tl_db[0]
      end
      if margin < pm_loop[setting]
        let pm_loop[setting] = margin
      end
    end
    let hold = hold + 1
  end
  alter vtrack dc = $&vdd_now
  alter vtrack_b dc = 0

  * shunt-feedback loop at IN
  alter vprobe_g acmag=0
  alter iprobe_g acmag=0
  alter vprobe_in acmag=1
  alter iprobe_in acmag=0
  ac dec 20 10 1e10
  let va = v(bank_in)
  let ia = i(vprobe_in)
  set first = $curplot
  alter vprobe_in acmag=0
  alter iprobe_in acmag=1
  ac dec 20 10 1e10
  let vb = v(bank_in)
  let ib = i(vprobe_in)
  let ts = -1/(1 - 1/(2*({$first}.ia*vb - {$first}.va*ib) + {$first}.va + ib))
  let ts_db = real(db(ts))
  let ts_ph = 180/pi*cph(ts)
  let gain_stage[setting] = ts_db[0]
  let pm_stage[setting] = 360
  let k = 1
  while k < length(ts_db)
    if real(frequency[k-1]) < 5e6
      if real(frequency[k]) >= 5e6
        let band_stage[setting] = ts_db[k]
      end
    end
    if ts_db[k-1]*ts_db[k] <= 0
      if 180 + ts_ph[k] < pm_stage[setting]
        let pm_stage[setting] = 180 + ts_ph[k]
      end
    end
    let k = k + 1
  end
  if pm_stage[setting] = 360
    echo "stage loop, setting $&setting: no 0 dB crossing"
    let pm_stage[setting] = -180
  end
  if band_stage[setting] < stage_floor[setting]
    echo "stage loop, setting $&setting: gain at 5 MHz under its floor"
    let pm_stage[setting] = -180
  end
  if abs(ts_ph[0]) > 90
    echo "stage loop, setting $&setting: positive feedback"
    let pm_stage[setting] = -180
  end

  let setting = setting + 1
end

let pm_loop_closed_200_deg = pm_closed[0]
let pm_loop_closed_50_deg = pm_closed[1]
let pm_loop_open_200_deg = pm_open[0]
let pm_loop_open_50_deg = pm_open[1]
let pm_loop_200_deg = pm_loop[0]
let pm_loop_50_deg = pm_loop[1]
let pm_stage_200_deg = pm_stage[0]
let pm_stage_50_deg = pm_stage[1]
let pm_loop_deg = vecmin(pm_loop)
let pm_stage_deg = vecmin(pm_stage)
let loop_gain_200_db = gain_loop[0]
let loop_gain_50_db = gain_loop[1]
let stage_loop_10hz_200_db = gain_stage[0]
let stage_loop_10hz_50_db = gain_stage[1]
let stage_loop_5mhz_200_db = band_stage[0]
let stage_loop_5mhz_50_db = band_stage[1]
let loop_gain_db = vecmin(gain_loop)
let g_tie_200_mv = g_tie[0]
let g_tie_50_mv = g_tie[1]
print pm_loop_200_deg pm_loop_50_deg pm_loop_closed_200_deg pm_loop_closed_50_deg
print pm_loop_open_200_deg pm_loop_open_50_deg pm_stage_200_deg pm_stage_50_deg g_tie_200_mv g_tie_50_mv
print loop_gain_200_db loop_gain_50_db stage_loop_10hz_200_db stage_loop_10hz_50_db
print stage_loop_5mhz_200_db stage_loop_5mhz_50_db
print pm_loop_deg pm_stage_deg loop_gain_db
.endc
.end
