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
8.19 at 50 Ohm. Layout gradients are not simulated at all; the common-centroid rows carry them.

**Probing the extracted stage.** Magic writes one device a finger (X0 ... X751, dummies kept as
shorted devices) and keeps the schematic's net names, lower case for inner nets (ns, nsr, ps,
psr, vddr, hdr, hdrr, hdrw, hdrrw, nsref). Device probes by schematic name do not exist there;
the ratio is taken from the footer drops, 8 V(NS)/V(NSR).
