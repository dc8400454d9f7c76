# Corner crossings

The four locked corners pair slow devices with low supply and fast devices with high supply.
The specification's ranges allow the other pairings too, so the short benches were run once,
outside CI, at the crossings, with `signoff sim signoff/lucidecho.toml BENCH --corner CORNER
--at CHANGE --samples 0` on the schematics. Every row held. The table gives the worst figure
of the two settings.

| crossing | gain (dB) | flatness (dB) | NF 200 / 50 (dB) | S11 (dB) | Ron (% of RF) | sat. margin (mV) | PM stage / loop (deg) | bias start (us) |
|---|---|---|---|---|---|---|---|---|
| ff, 1.14 V, 85 C | 19.96 to 20.17 | 0.31 | 2.94 / 3.96 | -26.5 | 1.43 | 35 | 164.5 / 86.8 | 0.13 |
| ss, 1.32 V, 0 C | 20.78 to 20.85 | 0.52 | 2.49 / 3.44 | -21.5 | 1.13 | 202 | 159.5 / 87.2 | 0.35 |
| ss, 1.32 V, 85 C | 20.35 to 20.45 | 0.43 | 3.04 / 4.20 | -21.2 | 1.15 | 121 | 152.9 / 86.9 | 0.30 |
| ff, 1.32 V, 0 C | 20.73 to 21.19 | 0.35 | 2.25 / 3.16 | -19.3 | 0.95 | 119 | 146.8 / 86.3 | 0.30 |

The smallest saturation margin is the 200 Ohm setting at ff, 1.14 V, 85 C (35 mV). There the
stage's quiescent level falls to 0.18 V and MN's Vds with it. Not run at the crossings yet:
the passives against the transistors (rppd and MIM at the opposite corner), and the wake,
sleep and power benches.
