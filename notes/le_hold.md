# le_hold: failures met

## An sg13_hv transmission gate does not close mid-rail
With 1.2 V gates, an hv NMOS and PMOS pair (2/0.45 um each) measured 4.4 kOhm at 0.15 V and
46 kOhm at 0.9 V but 6.8 MOhm at 0.5 V and 330 MOhm at its worst (ss_cold): the hv threshold,
near 0.7 V with body effect, leaves neither device on between about 0.4 and 0.75 V. Fix: S1 in
sg13_lv, L 0.5 um (the halo raises Vt at 0.13 um), under 23 kOhm over 0.15 to 0.9 V at ss_cold.
Its leakage costs little at this size: G drifts 0.07 mV in 50 us at ff_hot against 0.002 mV
with the hv pair.

## Half-size lv dummies leak through their gates
Dummies at G (NMOS on TRACK_B, PMOS on TRACK) cut the step on G from 0.38 to 0.04 mV, but at
ff_hot G at 0.3 V then drifted 2.9 mV in 50 us. Cause: the held NMOS dummy is inverted with
1.0 V across its thin gate oxide, and its tunnelling current (about 0.35 nA) flows into G.
Fix: no dummies, and MSN narrowed to 0.5 um; the step is at most 0.19 mV at every corner.
