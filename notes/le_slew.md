# le_slew: the VDDS slew assist, first cut

## The circuit
SLEW high powers a resistor bias (IB 37 to 66 uA), a 1/8 copy of the stage branch on the held G
(the replica's finger counts, so every device keeps the stage's type, L and finger width; its
wide section on WIDE_B) whose rail is VDDM, and a comparator of VDDS against VDDM. A timer (IB/16
into 0.6 pF) raises ARM 0.08 to 0.15 us later; ARM closes a direction latch on the comparator
and drives that one pull until the comparator disagrees. DONE then latches, turns both pulls off
and powers the bias, copy and comparator down until SLEW falls: no second pull, no limit cycle.
Each pull's gate goes to the level of its own diode fed from the bias (13 IB into 1/50 of the
hv pull-up, 8 IB into 1/80 of the lv pull-down), so the gate node charged by the bias current
gives 10 to 20 ns edges, and at ff_hot the diode bounds the current (pull-up 36 mA against 70 mA
for a bare switch); at the slow corners the diode is starved and the pull is fully on. The logic
is lv transistors inside the leaf, since the benches that include only le_analog load no
standard cells.

## Met on the way
- **Comparator out of headroom.** An lv NMOS pair with a PMOS mirror load tripped 17 to 25 mV
  early at 0.9 V common mode at ss_hot and ss_hot_bcs (the mirror's |Vgs| of 0.62 V left the
  pair 40 mV of Vds), and the pull-up stopped 8 mV short of its target at ss_hot. Fix: the pair
  folded into PMOS cascodes onto an NMOS mirror. Its DC trip is +0.4 to +1.2 mV over 0.5 to
  0.95 V at tt, ss_cold, ss_hot, ff_hot (the mirror at 4/2 puts Y0 near the inverter's
  threshold; at 4/1 the trip was +2.5 to +4 mV).
- **The cascode bias at the rail.** A 1/2 diode could not carry IB and pulled VC to 30 mV, which
  left X0 at 0.68 V; 2/1 puts X0 0.35 to 0.5 V under VDD.
- **Operating points.** With S1 open, ngspice's gmin stepping fails on le_analog and source
  stepping sometimes misses the point, and the transient-op fallback leaves VDDS at 0.18 V. The
  bench ties G through 1 Ohm for its final-state point, checks VDDS and G, and retries with
  spice3 gmin stepping. At ss_cold both directions still fall back (the old setting's point in
  one, the final state in the other): the ss_cold rows are not measured.
- **The gain window.** VDDS's ramp leaked into the 5 MHz sine term (+4 dB "gain" while the pull
  ran); each two-cycle window is now detrended first.
- `let` vectors live in their plot: values carried across analyses go through `set`.

## Open
- **The pin's level, not VDDS, sets the gain at 1.5 and 2 us.** The quiescent pin level moves
  83 mV between the settings (0.251 / 0.334 V at tt). The 100 nF coupling capacitor holds the
  old level, and the stage, off its quiescent point, only recharges it at about 1.3 mV/us:
  with the capacitor at the old level the gain is 7 to 17 dB low (200 to 50 Ohm) and 26 to
  33 dB low (50 to 200 Ohm) at 2 us, at every corner that was measured, whatever VDDS does.
  With the capacitor preset to the new level, the gain is within +0.06 to +0.26 dB at 2 us.
  The changed-setting wake needs its own fix for the pin (the lead's call: a pin precharge, or
  the same quiescent level in both settings).
- **The copy kicks G.** Turning the copy's headers on and off moves the held G over 3.7 to
  5.2 mV (the wide section, 200 to 50 Ohm; 0.6 to 1.0 mV the other way); VDDM then sits 0.7 to 3.7 mV above
  the final level, and G kicks back when the copy turns off. With the comparator's delay this
  makes the 200 to 50 Ohm overshoot 3 to 7 mV, and 12 mV at ff_hot. Next: a smaller copy (the
  kick scales with it; the mismatch rises), or a dummy that carries the opposite charge onto G.
- The 50 to 200 Ohm pulls stop 0.4 to 3 mV above the final level; VDDS then drifts, because the
  stage is off its quiescent point (the pin, above).
- Pulls at the slow corners are 16.5 to 19 mA against the 20 mA aim: VDDS comes within 5 mV at
  1.33 to 1.43 us at ss_hot and ss_hot_bcs.
- VDD leakage with SLEW low is 0.43 uA at ff_hot, over the 0.1 uA aim: the lv logic and the off
  lv PMOS mirrors. VDDS leakage is 0.12 to 0.16 uA (the aim is 0.2).
- Random offset not simulated: the pair is 4 x 5/1 um and the folded path adds the mirrors' part.

## The IN precharge: a second one-crossing pull, first cut
Added on the new port IN: a comparator of IN against the copy's gate-drain node VMM (an lv
PMOS pair, 4/0.5, onto an NMOS mirror and a gain stage, for 0.18 to 0.40 V of common mode), a
direction latch and a DONEI latch as for VDDS, and an lv pull-up (40/0.13) and pull-down
(20/0.13) on IN with gates at diode levels of 6 IB. The copy and the bias now stay on until
both pulls are done (AEN is SLEW and not both DONEs). The IN pull does not wait for the VDDS
pull's DONE: VMM needs VDDM, not VDDS, so it is valid at ARM, and waiting would leave the pin
less than 1 us after the 0.8 to 1.4 us VDDS pull.

Held: VMM is within +1.7 mV of the new setting's quiescent pin level at ARM (200 to 50 Ohm,
+0.3 to +1.7 mV at tt, ss_hot, ff_hot, ss_hot_bcs; 50 to 200 Ohm, -0.02 to +0.12 mV). With
SLEW low gain, S11 and NF move by at most 0.06 dB at tt and ff_hot; the leaf adds 37 fF on IN.

### What failed
- **The comparator sees the pin, not the capacitor.** The pull's current flows through the
  coupling capacitor and Rs, so the pin is the capacitor's level plus I Rs: the moment the
  pull turns on the pin steps past VMM (by 0.2 to 0.35 V at 4 to 7 mA into 50 Ohm; to near
  0 V at 200 Ohm), the comparator flips 10 to 20 ns after ARM and DONEI latches. The
  capacitor moves by under 1 mV; at 3 us IN is still 34 to 54 mV short at tt, and the gain at
  2 us is what it was without the pull (200 to 50 Ohm -7.0, -13.0, -16.6, -10.7 dB at tt,
  ss_hot, ff_hot, ss_hot_bcs; 50 to 200 Ohm -26.5, -29.1, -33.3, -29.5 dB). ss_cold: no
  operating point, as before.
- **50 to 200 Ohm can't be met from within the rails.** Moving the 100 nF by 83 to 110 mV in
  1.5 us needs 5.5 to 7 mA through 200 Ohm, which puts the pin 1.1 to 1.5 V below the
  capacitor's 0.29 to 0.38 V. A pull to VSS gets at most (0.33 - 0) / 200 = 1.7 mA (1.5 to
  1.7 mA measured), 5 us or more for the move. No pin precharge on a 0 to 1.2 V pin does it.
- A relaxation variant tried at tt (the pull on while the comparator agrees, DONEI only when a
  mismatch outlasts 120 ns) pulsed until 3 us without latching: the 5 mV tone on the pin keeps
  breaking the mismatch near the target. VDDS's overshoot rose from 7 to 22 mV and the pin
  ended 8 mV high (200 to 50 Ohm) and 17 mV low (50 to 200). Not kept.
- IN leakage with SLEW low is 86 to 100 nA at ff_hot (the lv pull-up), over the 20 nA aim
  (0.05 mV of drift in 50 us); VDD leakage rose to 0.61 uA.

### Fix
The 200 to 50 Ohm direction needs a comparison made with the pull off (a pull in bursts, the
pin sampled after each), which bounds the error by the stage's pull on the pin while VDDS
still moves. The 50 to 200 Ohm direction has no fix on the pin: it needs the same quiescent
level in both settings (switched sections at equal current density, notes/vdds_slew.md).

## Taken out
With le_slew in le_analog, the ss_cold operating point of the ac, noise and stab benches landed
on a false solution again (VDDS near 0 V, 200 Ohm gain -3.5 dB, 16 transient fallbacks in
stab), and the six-unit wake bench did not finish within signoff's 30 minutes at tt, ss_hot,
ff_hot or ss_hot_bcs (the lead's runs on the commit "Merge branch 'helper-e'"); without the leaf
the same benches converge at ss_cold with no fallback. Since the wake into a changed setting is
limited by the pin's level, which no pull can fix (above), the leaf and its schematic were
taken out of the design; this note keeps what was learnt.
