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

## G leaked through S1 at ff_hot with the OTA powered down
The hold deck parked OTA_OUT at 0.3 or 0.8 V, where S1 does not leak. With the real OTA
powered down, OTA_OUT fell to 0.04 V (it still amplifies its inputs at leakage level), S1's
NMOS sat at Vgs near 0 with 0.47 V across it, and G fell 16 to 17 mV in 50 us at ff_hot.
S1 stays off only while OTA_OUT is between about 0.2 V and VDD - 0.15 V (ff_hot). Fix in
le_ota: in sleep an hv PMOS switch and an hv diode park OTA_OUT at 0.56 to 0.76 V, and the
tail is hv so the sleeping pair cannot pull OUT to VDD. The hold deck now runs le_ota beside
le_hold from the awake state with the inputs pulled apart in sleep: drift at most 0.06 mV
over 50 us (ff_hot), entry step at most 0.074 mV, at every corner.
