* le_ctrl gate netlist: supply current in sleep and the clock pulses at the sleep entry, ff_hot
* Eight copies of the controller on the kit's cells, each on its own supply, CLK at 50 MHz with
* 1 ns edges through 50 Ohm, BIAS_OK low. RST_N rises at 20 ns with EN high (cold wake); EN
* falls at 200 ns and rises at 260 ns (warm wake: the reconnect timer keeps both gated clocks
* running); it falls again at 340 ns plus the copy's phase, 0 to 17.5 ns in 2.5 ns steps
* across the 20 ns period (CLK at mid-rail rising at 10.5 ns of the period, falling at 0.5 ns).
* sleep_<k>_ua: copy k's VDD current averaged over 1 us of sleep from 40 ns after its EN edge.
* awake_<k>_ua: over the 60 ns before the edge, the timer counting.
* <net>_<k>_min_ns: the shortest high phase at mid-rail of each flip-flop clock net among the
* pulses from 305 ns on; <net>_<k>_pulses: how many there were; <net>_<k>_partial: pulses that
* pass 0.1 vdd but not mid-rail, runts too small to time. About 30 min on one thread.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.param vdd=1.32
.temp 85
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../build/rtl/le_ctrl_gates.spice

Vclock clk_src 0 pulse(0 {vdd} 10n 1n 1n 9n 20n)
Vreset rst_src 0 pwl(0 0 20n 0 21n {vdd})
Vselect sel_src 0 0
Vbias bias_src 0 0

* one controller, its EN falling at 340 ns + phase
.subckt sleep_copy clk_src rst_src sel_src bias_src vdd vss phase=0
Venable en_src 0 pwl(0 {vdd} 200n {vdd} 201n 0 260n 0 261n {vdd}
+ {340e-9+phase} {vdd} {341e-9+phase} 0)
Rclock clk_src clk 50
Rreset rst_src rst_n 50
Renable en_src en 50
Rselect sel_src sel 50
Rbias bias_src bias_ok 50
Xctrl clk rst_n en sel bias_ok run track s200 s50 msel ready slew vdd vss le_ctrl
* the outputs' loads: the analog blocks' control gates
Crun run 0 20f
Ctrack track 0 20f
Cs200 s200 0 20f
Cs50 s50 0 20f
Cmsel msel 0 20f
Cready ready 0 20f
Cslew slew 0 20f
.ends sleep_copy

Vsup0 vdd0 0 {vdd}
Vsup1 vdd1 0 {vdd}
Vsup2 vdd2 0 {vdd}
Vsup3 vdd3 0 {vdd}
Vsup4 vdd4 0 {vdd}
Vsup5 vdd5 0 {vdd}
Vsup6 vdd6 0 {vdd}
Vsup7 vdd7 0 {vdd}
X0 clk_src rst_src sel_src bias_src vdd0 0 sleep_copy phase=0
X1 clk_src rst_src sel_src bias_src vdd1 0 sleep_copy phase=2.5n
X2 clk_src rst_src sel_src bias_src vdd2 0 sleep_copy phase=5n
X3 clk_src rst_src sel_src bias_src vdd3 0 sleep_copy phase=7.5n
X4 clk_src rst_src sel_src bias_src vdd4 0 sleep_copy phase=10n
X5 clk_src rst_src sel_src bias_src vdd5 0 sleep_copy phase=12.5n
X6 clk_src rst_src sel_src bias_src vdd6 0 sleep_copy phase=15n
X7 clk_src rst_src sel_src bias_src vdd7 0 sleep_copy phase=17.5n

.options method=gear reltol=1e-4
.control
save i(vsup0) i(vsup1) i(vsup2) i(vsup3) i(vsup4) i(vsup5) i(vsup6) i(vsup7) v(clk_src)
+ v(x0.xctrl.clock_awake) v(x1.xctrl.clock_awake) v(x2.xctrl.clock_awake)
+ v(x3.xctrl.clock_awake) v(x4.xctrl.clock_awake) v(x5.xctrl.clock_awake)
+ v(x6.xctrl.clock_awake) v(x7.xctrl.clock_awake)
+ v(x0.xctrl.clock_busy) v(x1.xctrl.clock_busy) v(x2.xctrl.clock_busy)
+ v(x3.xctrl.clock_busy) v(x4.xctrl.clock_busy) v(x5.xctrl.clock_busy)
+ v(x6.xctrl.clock_busy) v(x7.xctrl.clock_busy)
tran 0.5n 1.41u
let half = 0.66
let tenth = 0.132
let t_start = 305n
* the record must reach the end of the last window
if time[length(time)-1] < 1.4u
  echo "le_ctrl_sleep: transient stopped early"
  quit 1
end
foreach k 0 1 2 3 4 5 6 7
  let t_edge = 340.5n + 2.5n*$k
  let t_from = t_edge + 40n
  let t_to = t_from + 1u
  let t_awake = t_edge - 60n
  meas tran sleep_avg avg i(vsup$k) from=$&t_from to=$&t_to
  meas tran awake_avg avg i(vsup$k) from=$&t_awake to=$&t_edge
  let sleep_ua = -1e6*sleep_avg
  let awake_ua = -1e6*awake_avg
  echo "sleep_{$k}_ua = $&sleep_ua"
  echo "awake_{$k}_ua = $&awake_ua"
  foreach net clock_awake clock_busy
    let shortest = 1
    let pulses = 0
    let n = 1
    while n < 8
      let width = -1
      meas tran width trig v(x{$k}.xctrl.{$net}) val=$&half td=$&t_start rise=$&n
+ targ v(x{$k}.xctrl.{$net}) val=$&half td=$&t_start fall=$&n
      if width < 0
        break
      end
      let pulses = pulses + 1
      if width < shortest
        let shortest = width
      end
      let n = n + 1
    end
    let low_pulses = 0
    let n = 1
    while n < 8
      let width = -1
      meas tran width trig v(x{$k}.xctrl.{$net}) val=$&tenth td=$&t_start rise=$&n
+ targ v(x{$k}.xctrl.{$net}) val=$&tenth td=$&t_start fall=$&n
      if width < 0
        break
      end
      let low_pulses = low_pulses + 1
      let n = n + 1
    end
    let partial = low_pulses - pulses
    let min_ns = 1e9*shortest
    echo "{$net}_{$k}_min_ns = $&min_ns"
    echo "{$net}_{$k}_pulses = $&pulses"
    echo "{$net}_{$k}_partial = $&partial"
  end
end
.endc
.end
