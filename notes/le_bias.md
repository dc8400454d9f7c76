# le_bias: failures met

## IREF_OTA 25% high
With MN1 as 15 x 1/2 um the core's NMOS sat at VN = 0.26 V, deep in weak inversion, and the
IREF_OTA copy read 3.06 uA for 2.46 uA intended (tt): its drain at 0.7 V against the diode's
0.26 V moves the current through drain-induced barrier lowering. Fix: fingers of 0.3/8 um
(VN 0.42 V, moderate inversion); the copy now reads 2.58 uA (+3%) at tt, 1.95 to 3.93 uA over
the corners as the core current moves. The core resistor went from 40 to 95 squares to keep
4.6 uA a branch.

## BIAS_OK delay out of its window at ff_hot
A mid-rail inverter on the timing capacitor gave 1.13 us (ff_hot) to 2.43 us (ss_cold): the
delay C V / I follows the core current, which doubles from ss_cold to ff_hot. 1.13 us is under
the 1.2 us minimum. Fix: a wide, short PMOS and a weak, long NMOS in the first inverter put
its trip near VDD - |Vtp|, which is higher exactly where the current is higher (1.32 V and low
|Vtp| at ff_hot). The delay now spans 1.53 to 2.42 us over the four corners.

## Awake current over budget at ff_hot (open)
The block draws 9.3 uA at tt besides its outputs but 14.1 uA at ff_hot, against 12 uA.
Cause: the constant-gm core current goes as 1/(mu R^2) and rises from 4.6 to 7.0 uA a branch
at ff_hot. A lower core current at tt would meet it, at the cost of a larger mirror ratio
to the IREF_LOOP units.

## BIAS_OK's timer kicked VP (closed)
**Seen** (a review run, ss_hot_bcs, 50 Ohm): some 0.5 to 1 us after BIAS_OK, G rose by
1.0 to 1.8 mV in the 5 us after S1 recloses. The timer stack MT1 to MT3 had its gates on VP;
when CT reaches VDD the stack leaves saturation, its channel charge moves VP by 1.3 mV and
VREF by 0.8 mV, and the loop follows.
**Fix.** The stack hangs on a diode leg of its own (MPT1 to MPT3, fed by one MN1 finger, MNT),
so VP no longer sees it. The timer's current is the same 0.31 uA.

## IREF_LOOP units on VP slow the wake (open)
**Seen.** MREF became a three-finger unit like MNR's, so IREF_LOOP tripled (16.8 / 84 uA) and
its units grew to 90 fingers of 2/4 um on VP, some 5 pF. After a wake VP then settles over
about 3 us (ss_hot: 636 mV at 0.2 us, 570 mV at 1.2 us, 554 mV final), VREF with it, and
with CLK at 50 MHz S1 recloses at 1.24 us onto an OTA output still 30 mV off: G moved by
11.4 mV in the 50 Ohm setting at ss_hot (2.9 mV at tt).
**Tried.** The units on a diode leg of their own (MPL, fed by MNL from VN): at 0.93 uA the leg
slewed their 5 pF from VDD in some 3 us; at 7.4 uA the bias started in 0.24 us at ss_hot and G
moved 0.2 to 0.8 mV at every corner but ss_cold (4.6 mV). But at ss_cold the ac, noise and
stab benches' operating point then landed on VDDS at 0.014 V with the stage off in the
200 Ohm setting (gain -3.5 dB), no true solution, and a nodeset on VDDS cured the headroom
bench only. The leg was taken out again for this landing; the row stays listed.
**Next.** Make S1 wait for BIAS_OK as well as the timer (a controller change), or keep IREF_LOOP
at its former size with MREF's three fingers at a third of the density.
