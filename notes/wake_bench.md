# Wake bench: one run for three sleeps

**Seen.** Running the three sleeps as three transients of one deck (alterparam and reset
between them) gave a dead amplifier in the second and third: VDDS at its reset level, G at
7 mV, and a wake time of 0.2 us, because the gain before and after the "sleep" was the
same. ngspice's Icarus co-simulation runs once per process ("This VVP simulation has already
run and can not be reused"), and three copies of lucidecho in one deck fail the same way.

**Fix.** One transient with three sleeps (200 Ohm, 200 Ohm with CLK stopped, 50 Ohm after a
setting change while awake), each measured in its own window. meas.wake now refuses a record
whose gain does not drop by 6 dB in sleep, so a dead amplifier can't pass again.

**Seen next.** With the CLK-stopped sleep placed 98 us after a change from 50 back to 200
Ohm, its wake read as a lower bound of 10 us at ff_hot: VDDS was still falling 1.7 mV in
5 us before the sleep, so the gain before the sleep was not the settled gain.

**Fix.** The CLK-stopped sleep comes before the setting change, 60 us after the first wake.
The settling of VDDS after a change from 50 to 200 Ohm (tens of us) is a stated behaviour,
not bound by a row.

# Wake, power and sleep benches: a mis-biased stage compared with itself

**Seen.** The wake bench started in reset with only VDDS pre-charged. The 100 nF coupling
capacitor charges through RF (about 250 us in the 200 Ohm setting) and the load's 10 uF
return through 5 kOhm (50 ms), so neither reached the quiescent level in the record. At tt,
before the first sleep, the pin sat at 218 mV and OUT at 306 mV against Vq = 249 mV, about
60 uA flowed into the load's return, and the gain before the sleep was 18.9 dB against the
ac bench's 20.6 dB. The wake rows compared that state with itself, and the IN drifts of 8 to
44 mV were the capacitor still charging. VDDS was also still moving 1.6 mV in 5 us.

**Fix.** The load returns to a DC source, and the far ends of the source and of the VDDS
bypass sit on DC sources too. The transient stops after each wake into a setting and steps
those sources so that the pin, VDDS and the return land on the quiescent levels with no
current in any capacitor, then once more onto the amplifier's own output level. The wake
bench takes the first targets from static copies of le_analog in the same deck, one a
setting; their tone gives the small-signal gain that the gain before each sleep is held to
(0.2 dB), and |pin - OUT| and |OUT - return| before each sleep are held to 5 mV.

**Met on the way.**
- An `op` or `ac` before the transient starts the Icarus co-simulation, and the transient
  then has no controller ("This VVP simulation has already run"). The copies' levels are
  read from the transient itself: they rest at their operating point throughout.
- The first step of the source's level moved the pin by only half of it: the pin is the
  matched input, about Rs to ground, not a floating node. The level must be the target less
  the coupling capacitor's present voltage, v(pin) - v(drv), not the old level plus the error.
- Ideal sources straight on the copies' control gates stopped every transient within its
  first picoseconds ('timestep too small' on those sources). Each control bit now comes
  through 100 Ohm, as from a logic cell, in every bench.
- The sleep bench with the gate-level controller did not get that far. Its first clocked
  cycles awake after a wake stopped every transient ('timestep too small' on CLK, RST_N or
  SEL) at tt and ff_hot: with the supply ramped or at full supply, with the analog settled
  for 12 us first, with 3 ns clock edges, two or one amplifier, reltol 1e-3, 1 to 100 GOhm
  shunts. The controller's own deck (eight copies, no analog) runs clocked at ff_hot. Only
  a wake with CLK stopped, and CLK started after EN falls, ran at both corners. So the
  sleep bench takes the 200 Ohm setting awake with CLK stopped, enters sleep, then runs
  CLK at 50 MHz; the 50 Ohm setting, which needs clocked cycles awake, is not run (listed).
  The shunt that the operating point needs draws from VDD, so the sleep current is read
  through the ground source. Open: the cause in the gate-level netlist with the analog.

## Four amplifiers in one run
**Seen.** The three-sleep run took 10 min a corner, drove the 50 Ohm setting from 200 Ohm, and
had only one CLK-stopped sleep. One run a setting and clock case would have needed four
co-simulations, and two d_cosim instances of one Icarus image in one run crash ngspice ("This
VVP simulation has already run", then a segmentation fault).
**Fix.** benches/wake/le_ctrl_units.sv puts four controllers in one image, and the wake
deck runs four amplifiers through one 50 us sleep (200 and 50 Ohm, each from its own source,
CLK at 50 MHz and stopped) with two static copies. `lucidecho` is split into the controller
and `lucidecho_core` so that the deck can drive the cores from the shared image. The sweeps
for 10 and 20 MHz and for a setting changed in sleep use the same body.

## Stops that read the tone
**Seen.** The first runs of the new deck sat 15 to 18 mV off the quiescent point in the
200 Ohm setting (row quiescent_200, 5 mV). The stops that step the far-end sources read
instantaneous levels, and the tone already ran: the step onto the amplifier's own output
took OUT at some phase of its 50 mV tone for its level.
**Fix.** The tone starts after the last of those stops (14 us).

## Indexed vectors in the control loops
In these control loops `let a[k] = a[k] + x` with a vector index read back the wrong element,
and `if name_{$u} = 0` kept the braces. Each unit's values are named vectors
(`bypass_a`, `q_a_mv`), and an `if` tests a vector set just before it.

## Six units, and the run's length
The bench runs six amplifiers: each setting with CLK at 50 MHz and stopped, and a setting
changed in the sleep each way. With six units one run took 15.5 to 17 min a corner on one
thread (lead's runs at ss_cold and ff_hot, two at a time), against 9 min for four; the
quiescent stops moved from 8 and 13 us to 6 and 9 us and the sleep from 20 to 14 us, and the
record ends 9 us after the wake (the G window of 5 us after S1 recloses at up to 2.84 us
fits). CI then took 25.5 min wall and 123 CPU-min on 8 cores. A change unit's bank state is
printed as logic levels (s200_on_e and so on), apart from the nets' own names.
