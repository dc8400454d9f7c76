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
