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

## The bank on set and clear flip-flops
Clock net renamed: with the bank's flip-flops in a submodule, Yosys named the busy clock net
after the submodule's port (`bank_msel.clk`) and CTS stopped (CTS-0056, -clk_nets not found).
Fix: the three sg13g2_sdfbbp_1 are instantiated in le_ctrl itself.
SPEF check: their unused Q_N pins have no net, and report_parasitic_annotation listed them
as unannotated drivers. Fix: the figures script fails on an unannotated driver only if it
drives a net.
Zero setup slack: the record (clock ENTRY, RUN's fall) feeds the latch `changed`, which opens
at the same fall, so the path borrowed time and gave 0.000 ns, the worst slack. Fix: ENTRY to
RUN is bounded at half a period like the latches' other inputs (worst setup slack 4.9 ns).
The record's delay cell `entry.hold` is dont_touch (the flow would remove it as a buffer);
its input is the record's clock, not RUN, so RUN's fanout repair stays free. The figures
script checks it, the record and the three bank cells. The routed bench reads 17 flip-flops
(sg13g2_dfr*); the bank's three are read at the pins.
