# le_ctrl: design failures

## Reset missed in d_cosim
Cause: ngspice's Icarus shim sets every input to 0 before time zero, so an RST_N held low from
the start makes no negedge and the flip-flops stay unknown (outputs U, the buffers at mid-rail).
Fix: in simulation only (`ifndef SYNTHESIS`) the flip-flops' reset `reset_n` starts high and
takes RST_N after 1 ps, which gives the edge; synthesis wires RST_N straight through.

## Pins and digital nets merged
Cause: SPICE names ignore case, so the bridge nets `clk`, `run` of the first cosim view were the
pins `CLK`, `RUN`; the bridges then read their own outputs and the inputs never left 1.0 to 2.0 V
(the adc_bridge defaults), so every input was unknown.
Fix: the digital nets carry `_logic`.

## d_cosim output delay
Cause: with `delay=1e-11` the outputs of the reset at time zero are scheduled before the first
time point and d_cosim warns "output scheduled with impossible delay".
Fix: `delay=1e-10`; the bridges keep 10 ps.

## Sleep current of the clock gate
Cause: the kit's sg13g2_lgcp_1 inverts CLK twice inside (CLKB, CLKBB) whatever its GATE, so the
gate that sees CLK in sleep draws 1.50 uA at ff_hot, 1.32 V, 50 MHz, 1 ns edges (alone, GATE
low); the 81 cells leak 0.71 uA more. The controller draws 2.23 uA in sleep against 0.5 uA.
A static sg13g2_and2_1 on CLK draws 0.009 uA but, with RUN asynchronous, can cut the high phase
that follows a clock edge short as sleep begins, and the bank's flip-flops would see a pulse
below their minimum width.
Fix: the second clock gate hangs on the first one's output, so only one gate sees CLK in
sleep; the first is no longer sg13g2_lgcp_1 but le_ctrl_sleep_gate, whose only CLK-facing cell
is an sg13g2_and2_1 held low once the enable and its latch are low (next note).
Outcome (le_ctrl_sleep block deck, ff_hot, eight EN phases across the CLK period): the clock's
part fell from 1.55 uA to about 0 and the controller draws 0.713 to 0.714 uA in sleep against
2.25 uA, with no clock pulse shorter than 9.98 ns on either flip-flop clock net. Two
changes of the logic save 0.04 uA with the same behaviour at the pins: the make-before-break
counts its overlap while both switches are on (two bits, one flip-flop less), and the reconnect
timer runs on past the link, where nothing reads it. The 0.5 uA
budget is not met: what is left is static leakage, 0.39 uA in the 19 flip-flops (18 to 30 nA
each at ff_hot whatever their state, read from single cells), 0.035 uA in the six output
buffers, 0.055 uA in the clock gate and 0.24 uA in the rest. The flip-flops and the buffers
alone come to 0.43 uA, so no clock gate and no remapping of the logic brings the controller to
0.5 uA with the state it keeps. The budget of 0.5 uA holds only with fewer flip-flops
(single-stage synchronisers for BIAS_OK and the wake, a shorter timer) or with the state that
sleep resets on a switched supply, which the kit's cells do not offer; otherwise the
architecture's controller budget is about 0.75 uA (the 5 uA limit keeps its margin).

## Runt from a latch on a NOR of CLK
Cause: the first sleep gate was a latch opened by NOR(CLK, idle) and an AND of CLK with the held
enable. The latch closes through the NOR and the latch's own two gate inverters, later than the
AND opens on a 1 ns CLK edge, so an EN fall 40 to 80 ps before CLK's rise let the held enable
fall while the AND was open: pulses of 0.16 to 0.38 V on the gated clock (ff_hot, 20 ps steps),
against none wider than one 20 ps step for sg13g2_lgcp_1.
Fix: the latch opens only while the CLK-facing AND (`early`) and its copy through an
sg13g2_dlygate4sd1_1 (`late`) are both low, and the output is the held enable ANDed with
`late`: the held enable settles before the output can rise, like a two-phase clock. In the same
sweep no partial pulse was left on entry or wake; an EN edge inside one 20 ps step of CLK's
rise remains a latch's metastable window, as in any clock gate with an asynchronous enable. A
buffer in place of the delay cell was too short (a 0.23 V pulse).

## Icarus $isunknown
Cause: Icarus 13 returned 1 from `$isunknown` on the concatenation of the outputs while each
printed 0 or 1. Fix: the reset test compares the reduction XOR with `1'bx`.

## Slips that the bench passed
Cause: the bench bounded the overlap from above only, saw the gated clocks only as edge
counts, accepted the reconnect anywhere from 60 to 64 clock edges, and never let BIAS_OK
fall once high, so four slips each gave 0 failures: OverlapCycles 4 to 1, both clock gates
a plain AND, ReconnectCycles 60 to 62, and bias_sync taken out of the link.
Fix: the overlap must last exactly four awake clock edges; every high and low phase of both
gated clocks must last at least 9.9 ns (half of CLK's 50 MHz period, less 0.1 ns), except a
pulse cut by RST_N, which reaches only flip-flops held in it; the timer must reclose S1 at
awake clock edge 62 exactly (60 cycles and the two-stage wake synchroniser); S1, once closed
for three awake clock edges, must stay closed until sleep or reset whatever BIAS_OK does (one
wake drops BIAS_OK after the link). EN wakes come through a task that places them a set time
after a CLK rise, so the edge count has no race. New cases: EN pulses of 0.2, 1, 3, 10 and
30 ns in CLK's high and low phases, high in sleep and low awake; reset in the middle of the
overlap and of the reconnect count; SEL 10 ns before and after EN's rise, and at EN's rise
itself (either kind of wake accepted, the bank must settle). The four slips now give 4, 117,
42 and 2 failures; two are planted faults (overlap_one_cycle, link_without_bias).

## Sleep gate's latch unknown in zero-delay simulation
Cause: the held enable of le_ctrl_sleep_gate had no reset; in a zero-delay gate-level run it
stays unknown until the first wake (NOR `rest` and the window read it), so the routed netlist
counted 20 gated clock edges in sleep before the first wake. In silicon it clears itself at
the first low phase of CLK, or at once with CLK stopped.
Fix (in the design): the latch is sg13g2_dlhrq_1 with RESET_B on RST_N, so the held enable is
low in reset, as the power path is; a gated pulse that the reset cuts short reaches only
flip-flops held in the same reset.

## Runt on a wake in CLK's high phase
Cause: found by the routed netlist under the bench's pulse-width check. In sleep `early`
stands still (its AND is held by `active` low), so the window saw `idle` fall before `early`
could show that CLK was high: the latch opened for the time of `wake` and `front`, took the
enable, and the gated clock rose in the middle of CLK's high phase (5 ns pulses with EN 5 ns
after CLK's rise; 38 failures on the routed netlist, runts and the reconnect one edge early
that they caused). In silicon the opening is 60 to 100 ps, enough to cut a runt from the rest
of the high phase.
Fix: the window takes `idle` through an sg13g2_dlygate4sd3_1 (`settle`, 0.24 ns at the fast
corner's lightest load against some 50 ps for `wake` and `front`), so `early` is valid before
the latch can open. The routed bench gives its delay cells their fast-corner delays, the other
cells switching in zero time.

## SEL applied in sleep (review row E2)
Cause: msel, s200 and s50 moved only on clock_busy, so a SEL change made in sleep with CLK
stopped was never applied: after the wake the bank stayed in the old setting and READY low.
Fix: the three are the kit's set and clear flip-flop (sg13g2_sdfbbp_1, scan input off; the
kit has no other flip-flop with both). While `load` is high (sleep and reset) their set or
clear holds them at SEL's setting, with no overlap, clocked or not; they keep it when RUN
rises, so the awake state starts from it and no overlap follows the wake. The other 16
flip-flops still stand still in sleep; the bench now checks the bank against SEL instead.
The record of the setting at the sleep's entry is a flip-flop clocked by RUN's fall
(`entry.record`), read only in sleep through the latch `changed`: nothing moves at the wake,
and a change and change back within one sleep is a warm wake. A latch open while awake
raced the `changed` latch at the wake, and a record clocked by CLK stayed stale after a wake
with CLK stopped throughout. The load rises a sg13g2_dlygate4sd3_1 after RUN falls (0.24 ns
at the fast corner's lightest load), so msel stands still for the record's hold time. This
hold is not timed (the inputs have no hold relation in the SDC); it rests on the delay cell,
which the flow keeps.

## SEL at EN's rise left the bank mixed
Cause: found by the bench's case with SEL moving at EN's rise. The load falls as SEL moves,
so the set of one flip-flop and the clear of another can both be cut: the bank came out with
both switches on after the wake, and in silicon it could as well come out with none on and
MSEL matching SEL, which the old logic would have called settled (READY high, no feedback).
Fix: any bank that is not a single switch matching msel is remade awake (make, four cycles,
break); READY needs a single switch matching msel and SEL. Within SEL's stated window (10 ns
each side of EN's rise) the bank is never mixed.

## Bench checks that misfired in sleep
Cause: in sleep s200 and s50 swap at one time step, and the zero-delay simulators showed
`both` for zero time: the overlap-length and make checks counted it.
Fix: those checks hold while RUN is high; in sleep the bank must equal SEL's setting 1 ns
after any change (the load's delay cell).

## Left open
A wake short enough to end before the record settles (an EN pulse of a few hundred ps in
sleep after SEL moved) can leave `changed`, and so SLEW, metastable; any EN pulse in sleep is
a wake to the record, so a change made before it counts as the setting at the next entry.
The three scan flip-flops and the record add leakage in sleep (le_ctrl_sleep deck).

## The sleep bench with this controller
benches/sleep.sp as it stands, with the routed netlist of this controller: ff_hot runs, both
settings in their setting before the sleep, sleep_200_ua = 1.96, sleep_50_ua = 2.036. At tt
it stops at 1.19 ps ('timestep too small' on vground's branch); with the previous controller
the tt operating point failed. The bank now follows SEL from reset, so the deck's 12 awake
clock cycles are no longer needed to reach 50 Ohm; a copy with CLK only in the sleep
(`vburst clk_burst 0 0`) stops at tt at the same 1.19 ps, so it does not give a tt figure.
The le_ctrl_sleep block deck was not rerun for the new cells.
