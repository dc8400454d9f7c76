# The extracted stage: one device a finger

**Seen.** With le_stage drawn, Magic's extraction gave 752 PSP instances (one a finger,
dummies included) for the schematic's 18 transistors. The ac bench took 72 s against 2.4 s
on the schematic, and the wake bench would have taken hours.

**First fix, wrong.** Parallel fingers merged into one instance of ng fingers, as the
schematic writes them. The gate capacitance at IN fell from 5.9 to 4.7 pF and the worst
S11 from -23.7 to -21.9 dB at tt. The kit's PSP shares finger-edge charges between the ng
fingers of one instance (a lone MN of 48 fingers: 1.22 pF as ng = 48, 1.41 pF as 48
instances), and with pre_layout = 0 the extraction does not add them back.

**Fix.** `layout/merge_fingers.py` merges fingers of one kind, size and four nets into one
instance with m fingers and their mean junction areas. The multiplier repeats the single
finger exactly: the ac bench gives the same figures as the raw extraction to the last digit
(then gain 20.761 dB and worst S11 -23.687 dB from 200 Ohm at tt; on the redrawn stage with
GR, 20.779 dB and -23.848 dB) in 4.8 s. Every parasitic capacitor is kept. The
main configuration simulates this netlist (its `extracted` key); the drawn cells' own
configurations sign off Magic's netlist as it is.

# Device operating points in the benches

The extracted stage renumbers its devices, so `@n.xdut.xstage.xmn...` no longer exists.
The headroom bench reads the saturation margins from one sense finger of MN and of MP held
by copies of the stage's terminal voltages, the main/replica ratio from the footer drops
8 V(NS)/V(NSR), and the start bench the reference current from the drop across MREF's
footer; both views give the same figures.

# Mismatch on the merged netlist

The kit draws a device's width and length errors once an instance and does not divide them by
the multiplier, so a merged group of fingers shares one draw and the merged netlist spreads
wider than Magic's. `make mismatch` runs the ac bench at tt over the same 16 seeds on both
(docs/mismatch_results.md, on the redrawn stage with GR, before the bias's mirror legs):
gain sigma 0.172 / 0.121 dB merged against 0.139 / 0.094 dB one device a finger (200 / 50 Ohm),
ranges 20.36 to 21.01 against 20.53 to 21.03 dB. CI's mismatch rows stay on the merged netlist,
the pessimistic one; per finger the ac bench is some 15 times slower.
