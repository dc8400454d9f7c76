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

## IREF_LOOP units on VP slow the wake (closed: see the next entry)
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

## The bias settled before S1 recloses (closed)
**Seen** (benches/blocks/le_bias_settle.sp, `make bias-settle`: 50 us sleep, S1 held open
after the wake, 0.5 mV bands). In the 50 Ohm setting VREF settled 2.1 to 3.7 us after EN
(1.9 us at ff_hot) and OTA_OUT 2.2 to 4.5 us; 1.1 us after EN OTA_OUT was still 7.5 to 69 mV
off, and G moved 2.2 to 21.2 mV when S1 reclosed at 1.24 us. In the 200 Ohm setting, with
group B off VP, VREF settled by 0.66 us, yet OTA_OUT still needed up to 1.23 us (ss_hot).
**Causes.** VP's load, the units' 800 um2 of gate, as the entry above says. And OTA_OUT's own
start: the OTA's mirror node (M3 and M4, 2 x 64/8 um) charges from the tail current alone, so
OTA_OUT leaves its sleep level (0.67 V) only 0.4 us after EN, and takes 0.8 us more to land,
though VREF is within 1 mV by 0.3 us (ss_hot, 200 Ohm, mirror at L 1 um).
**Tried.** The PMOS mirror (MP1, MP2 and the twelve units) at shorter L, each finger at the
same W/L, so the currents stay put: L 1 um settled VREF within 0.46 us everywhere, with a
drain spread of 0.58 to 0.94% over VREF's 0.19 to 0.4 V (0.26 to 0.42% at L 4 um); L 2 um
left OTA_OUT at 1.17 us at ss_hot_bcs, 50 Ohm (IREF_OTA at 12 fingers). No cascode: at
L 1.5 um the spread is 0.76% at worst. With the mirror at L 1.5 um and IREF_OTA still 8
fingers, OTA_OUT took 1.24 to 1.26 us at ss_hot (both settings) and ss_cold (200 Ohm); with
10 fingers, 1.09 us at ss_hot, 50 Ohm.
**Kept.** The mirror at 0.75/1.5 um fingers (VP's load about 0.7 pF by gate area) and
IREF_OTA at 12 MN1 fingers (3.9 uA at tt, 6.0 uA at ff_hot). After a 50 us sleep:

| corner | setting | VREF settled (us) | OTA_OUT settled (us) | OTA_OUT at 1.1 us (mV) | G after S1 (mV) | BIAS_OK (us) |
|---|---|---|---|---|---|---|
| tt | 200 | 0.28 | 0.85 | -0.04 | 0.08 | 2.33 |
| tt | 50 | 0.42 | 0.71 | 0.00 | 0.09 | 2.30 |
| ss_cold | 200 | 0.19 | 0.88 | 0.28 | 0.09 | 2.84 |
| ss_cold | 50 | 0.57 | 0.77 | -0.07 | 0.08 | 2.82 |
| ss_hot | 200 | 0.44 | 0.89 | 0.27 | 0.09 | 2.35 |
| ss_hot | 50 | 0.50 | 0.96 | 0.01 | 0.08 | 2.35 |
| ff_hot | 200 | 0.30 | 0.59 | 0.00 | -0.07 | 1.79 |
| ff_hot | 50 | 0.21 | 0.47 | 0.00 | -0.07 | 1.76 |
| ss_hot_bcs | 200 | 0.43 | 0.83 | 0.09 | 0.13 | 1.55 |
| ss_hot_bcs | 50 | 0.57 | 0.95 | 0.08 | 0.13 | 1.56 |

The wake bench (ss_hot_bcs and ss_cold, CLK at 50 MHz and stopped): g_reconnect_200 0.20
and 0.22 mV, g_reconnect_50 0.21 and 0.23 mV (21.3 mV before at ss_hot_bcs). headroom, stab,
ac and start at the five corners meet their rows: gain 20.3 to 20.8 dB, loop gain 33.7 to
47.2 dB, loop margin 63 deg at worst (ff_hot), bias_start_us 0.25 at most, ratio 8.000.
**Costs.** IREF_LOOP reads 1.5% higher at tt (17.13 against 16.88 uA at 0.3 V): the shorter
channel. The mirror's gate area is a seventh of what it was, so its random mismatch is 2.7
times larger; no mismatch run has been made of it yet. The OTA draws twice IREF_OTA: 7.8 uA at
tt and 12 uA at ff_hot, against its 10 uA budget. The OTA tail's saturation margin at ss_cold,
50 Ohm, falls from 28 to 14 mV (le_ota_sat_ss_cold.sp with ibias 2.95 uA and the deck's VMR
and G). The block's sleep current is unchanged (0.12 uA at ff_hot, le_bias_start.sp).

