# Replica loop railed at ff_hot in the 200 Ohm setting

**Seen.** With one 960 um header for both settings, the headroom bench at ff_hot showed G at
0.66 V, the stage at 1.2 mA instead of about 0.4 mA, and gain 23.8 dB in the 200 Ohm setting;
the stab bench found no 0 dB crossing of the replica loop.

**Cause.** The 200 Ohm current is a fifth of the 50 Ohm one. Through the full header it needs
a gate only about 0.55 V below VDD at ff_hot, above what the 5T OTA can drive with its inputs
at 0.2 V (its output stops near 0.58 V there).

**Fix.** The header is split. MH (120 um) carries the 200 Ohm current alone; MHW (840 um) is
added through MSHW only when awake in the 50 Ohm setting (WIDE_B), with the same split in the
replica. G at ff_hot is now 0.51 V (200 Ohm) and 0.59 V (50 Ohm), and 0.23 V at ss_cold
(headroom bench, schematic). A 240 um MH was tried first and still railed (G 0.58 V).
