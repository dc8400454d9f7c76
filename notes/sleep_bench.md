# Sleep bench: the routed controller, both settings

**Built.** The bench includes the flow's routed netlist (6_final.v read back by Yosys onto the
kit's cells, rtl/routed.tcl, with no output buffers added: the routed block has its own), 109
cells against Yosys's 78. It runs twice in one deck, SEL low then SEL high (alterparam and
reset: the gate-level controller has no co-simulation that can run only once), and prints
sleep_200_ua, sleep_50_ua and their larger as sleep_ua. Each run needs its bank in its own
setting before the sleep (S50 read over the 0.5 us before EN falls) or the bench fails. The
50 Ohm setting is reached by 12 clocked cycles awake after a cold wake (synchroniser, make,
four cycles of overlap, break); the 200 Ohm run takes the same cycles.

**Seen.** The deck ran at tt, reltol 1e-3 (the deck's old override), stopped at the first
clocked edges awake ('timestep too small'), as the last session found. The trouble node moves
from run to run (a flip-flop output in the controller, the pin's ESD diode, drv), and so does
the time: 0.52 ns into the first CLK rise in most runs, later edges in others.

**Narrowed.** One change at a time on the failing deck (tt, gate-level controller, CLK from
2 us with EN high):

| change | result |
| --- | --- |
| KLU or Sparse 1.3; itl4 100; trtol 20 or 1e6; chgtol 1e-11; newtrunc; maxord 1; trap; vntol 1e-4; abstol 1e-9; max step 1 ns; first step 10 ps; rshunt off | still stops, at the same edge or a later one |
| fixture's 100 nF capacitors 1 nF; its 1 nH a resistor; its ESD diodes out; rppd bodies to ground through 1 MOhm; BIAS_OK to ground; the controller's outputs cut from the analog | still stops |
| only stage and bank, or only bias, OTA and hold | still stops |
| the controller alone, or with one kit inverter in its place and the analog awake | runs |
| the controller and nothing else but the two ESD diode cells on a pad with no other path (10 GOhm shunt) | stops at the 8th edge |
| the same with the pad on 1 MOhm, or one ESD cell only | runs |
| VSS on ground instead of a 0 V source | still stops |
| reltol 1e-4 (the sign-off's own) | runs at ff_hot, both settings; stops at tt at the 3rd edge awake |
| reltol 1e-5 | runs at tt (1.5 us with 12 cycles took 3.4 min) |
| rshunt 1e8 instead of 1e10, reltol 1e-3 | runs at tt, 30 cycles awake |

So the stop needs many cells switching at a CLK edge and, in the same matrix, a node that only
leakage and a large capacitance hold (the pin between its two ESD diodes, the coupling
capacitor's far side); neither alone stops. The two circuits share no node but the ideal
supplies, so the cause is numerical, not electrical: a Newton failure at an edge is cut down
to steps at which such a node's value is no longer resolved, and the run never recovers.
Tightening the Newton tolerance makes the first failure rarer; it does not remove it. A
hundred times more shunt (1e8) lets it run, which fits a node held too weakly, but it loads
every held node of the amplifier in sleep, so it is no setting for a sleep-current bench.

**Left.** The bench runs at the relative tolerance of the sign-off (1e-4); the deck's 1e-3 is
gone. It runs at ff_hot, the only corner of the sleep row; at tt it stops in its first
clocked cycles, so `make tt` gets no sleep figure. Shortening the awake time to 8.5 us made
the ff_hot run stop at the sleep entry instead: the bench keeps the times that ran. Not tried
for lack of time: mixed-mode with the controller's flip-flops as XSPICE digital models, and
a deck that halves the first step at each CLK edge by breakpoints.

## Runs at tt (closed)
**Seen.** With the controller's bank following SEL in reset, the awake clock burst is no
longer needed to reach the 50 Ohm setting, but the deck still stopped at tt: 1.2 to 1.4 ps
into the transient ('timestep too small' at the ground source's branch), from the gate-level
operating point, with or without the burst; with a supply ramp but the burst kept, at 1.18 us
on `drv`, in the clocked edges awake.
**Fix.** VDD ramps from 0 over 100 ns, so the transient starts from the trivial all-zero state
instead of the gate-level operating point, and CLK runs only in the sleep. The bench then runs
at tt (0.17 / 0.18 uA at 200 / 50 Ohm) and ff_hot (1.94 / 1.98 uA), about 9 min a corner on one
thread (`signoff sim signoff/lucidecho.toml sleep --corner C`, on the commit "Sleep bench from
a supply ramp"). The offset of IN from OUT before the sleep is larger than before (up to
175 mV at ff_hot, 200 Ohm), since the off-chip capacitors now start from 0 V; it is an
information figure, and the sleep current does not depend on it.
