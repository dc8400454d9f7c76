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
Fix so far: the second clock gate hangs on the first one's output, so only one gate sees CLK in
sleep. Still open: the budget, or a clock gate without a free-running CLK inverter.

## Icarus $isunknown
Cause: Icarus 13 returned 1 from `$isunknown` on the concatenation of the outputs while each
printed 0 or 1. Fix: the reset test compares the reduction XOR with `1'bx`.
