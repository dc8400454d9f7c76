# le_ctrl in the stock flow: failures on the way

## Fanout repair stopped by a dont_touch load
Cause: with every sleep-gate cell dont_touch, timing-driven global placement had to split RUN
(fanout 10 against Liberty's 8) and refused to buffer the pins of `rest` and `hold` (ODB-1211,
then RSZ-3006, a failed step).
Fix: dont_touch on the five cells that have no pin on RUN. `rest` and `hold` stay free, and
the figures script fails if either of them changes its cell or its inner nets.

## Clock tree on the sleep gate's inner nets
Cause: built from CLK, the tree builder followed the clock through `front` and buffered the
gate's inner nets `early` and `late`, then stopped on the dont_touch `window` (ODB-0370).
Fix: the trees start at `clock_awake` and `clock_busy` (`-clk_nets`). Naming `clock_awake`
alone left the 17 flip-flops behind the ICG without a tree.

## Final pictures hung
Cause: the flow's last step hung for 19 minutes in its pictures, after GUI-0111 on a dummy
load that the tree builder had added (`clkload2/Y` has no net). The cause was not narrowed
further.
Fix: no dummy loads (`-dont_use_dummy_load`). The script also gives the flow 15 minutes at most.

## Supply pins left open
Cause: `global_connect` skips dont_touch cells (ODB-0383), so the five kept cells had no VDD
and VSS in the database.
Fix: the supplies are connected before the cells are marked; the figures script fails on any
open supply pin.

## Latch unclocked with bounded inputs
Cause: `set_max_delay` and `set_false_path -hold` on the asynchronous inputs left the latch
behind EN as an unclocked pin and its D as an unconstrained endpoint in `check_setup`.
Fix: a clock RUN on the latch's enable pin, with bounded crossings to and from CLK.

## The routed netlist under the controller's bench
Built: the flow script ends with `make logic-routed`, which runs the self-checking bench and
the reset test on 6_final.v with the kit's cell models (routed_failures,
routed_reset_unknowns). Icarus refuses the models' specify blocks (edge paths with ifnone), so
the build strips them and wires each timing check's delayed input to the input itself; the
delay cells keep their fast-corner delay (0.08, 0.12, 0.24 ns), every other cell is zero
delay, and the bench reads the flip-flops through rtl/routed_flops.py, which finds their
outputs in the routed netlist (19 or it fails).
Seen: the first run gave 20 gated clock edges in sleep before the first reset (the sleep
gate's latch unknown) and, with that fixed, 38 failures from 5 ns runts at wakes in CLK's high
phase (le_ctrl design failures, "Runt on a wake in CLK's high phase"). With the latch reset
and the `settle` delay cell both are gone: routed_failures = 0, routed_reset_unknowns = 0.
The new cell `gate_awake.settle` is kept like the other five (dont_touch), and the figures
script checks its cell and its nets `idle` and `idle_late`.
