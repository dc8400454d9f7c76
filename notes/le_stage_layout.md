# le_stage layout: what DRC, LVS and the ratio row taught

**NW.e1 (hv tie).** An ntap1 under thick oxide needs 0.62 um of NWell around it; the hv well
stopped 0.3 um under the lowest MSHW tie. Fix: the hv well and ThickGateOx reach 0.62 um below
it, and the MSP row sits 15 um below MSHW (was 14.6) so the VDDS and VDD wells keep NW.b1's
1.8 um.

**pSD.b (PMOS rows).** Each p-channel PCell draws its own pSD 0.18 um past its Activ; units
0.4 um apart left 0.04 um slivers. Fix: one pSD box over each well section's devices.

**M1.d (MFREF).** A one-finger 0.13 um gate gives a 0.33 x 0.26 um gate pad (0.086 um2).
Fix: every gate bar's Metal1 is at least 0.4 um long.

**M1.b (diode replicas).** The gate bar under MNR, MREF and MPR ended 0.01 um short of the last
drain strip that drops to it. Fix: the bar under a unit runs from its first strip to its last.

**Strip current.** MFN's drain strips carry up to 0.14 mA at ff_hot (2.1 mA, 50 Ohm); on the
PCell's 0.16 um Metal1 that is 0.84 mA/um against the kit's 1 mA/um. Fix: every source and drain
strip is overlaid to 0.24 um (0.56 mA/um).

**The ratio row reads 8.000 without mismatch.** At DC, with IN tied to OUT through RF and no
load current, the main inverter is gate-to-drain like the replica, so the main branch is an
exact 8x copy of it (VDDS = VDDR, NS = NSR to six digits). The row moves only under mismatch:
30 samples at tt on the extracted stage gave 7.74 to 8.22 (sigma 0.118) at 200 Ohm and 7.92 to
8.19 at 50 Ohm (the drawing before the islands below, read from footer drops). Layout gradients
are not simulated at all; the common-centroid rows carry them.

**Probing the extracted stage.** Magic writes one device a finger (774 here, dummies kept as
shorted devices) and keeps the schematic's net names, lower case for inner nets (ns, nsr, ps,
psr, vddr, hdr, hdrr, hdrw, hdrrw, nsref). Device probes by schematic name do not exist there,
and no zero-volt source can go inside the cell.

**The ratio read from footer drops.** 8 V(NS)/V(NSR) carries the footers' own mismatch (MFN
against MFNR, a few mV across each) on top of the branches'. Fix: the bench gives each stage
its own VDD source, which carries only the two branches (VREF's current comes from ground),
and takes three operating points of the same sample: both headers on, GR at VDD (main branch
alone), G at VDD (replica alone). The single currents add up to the first within 7 ppm. On
16 samples at tt, 200 / 50 Ohm: sigma 0.090 / 0.026 from currents, 0.090 / 0.057 from the
drops.

**Matching as drawn.** The MP and MSP rows had the replica unit in a well of its own, 2.6 um of
field oxide each side, while the main units shared one well: the replica alone sat near well
edges. Fix: every unit of those rows, dummies too, has an island of its own (n-well, pSD and
ntap), all 2.6 um apart; the tie rails still join each net's islands on Metal2. MREF was one
finger beside three-finger MNR units; it is now a unit like theirs (3 x 10/0.5), so
IREF_LOOP is a sixteenth of the stage current, and MFREF 3 x 5/0.13 keeps the footers' drops
equal. MN's top fingers were 1.2 um from the MP wells with the only tie 10 um away: a p+ strip
across the cell now sits between them, its Metal1 joined to the ring's sides.

**Via1 off the 5 nm grid.** With the cell widened, the ring's Via1 grid, centred in its strip,
fell between grid points (796 V1 off-grid, 28 V1.a). Fix: every cut grid is snapped to 5 nm.

**GR apart from G.** The replica headers MHR and MHRW take their gate from GR. Their gate bars
sit under the row, where the hv rows have a free Metal2 channel between the row and its tie
rail, and a Metal3 strap at x = 0 joins the two and carries the GR port.

**Antennas.** signoff's DRC runs no antenna rules; `make antenna` runs the kit's KLayout antenna
deck (one thread) on both drawn cells and fails on any marker or a missing report. Both cells:
no violation. The stage's gate nets are short and wide-gated here; the routes of the assembly
will need the same check.
