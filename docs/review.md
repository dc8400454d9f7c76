# Design review

The plan was reviewed twice by reading, before and after the first circuits. Each finding below
is a case that breaks the plan, what was done about it, and the run that shows it handled.
Figures are on the schematics (no layout exists yet), from CI's `signoff run` on the commit
"Wake drift figures are in mV"; "open" means not yet shown.

## First review (R1 to R8)

| id | failing case | severity | fix | run | figure | status |
|---|---|---|---|---|---|---|
| R1 | 50 us sleep: MP keeps conducting from the held VDDS pin, IN, OUT and VDDS drift by 50 to 150 mV | high | MSP between the VDDS pin and MP, MSH kept, copies in the replica | wake, both settings | vdds_drift 0.019 mV or less, in_drift 8 to 44 mV, wake 0.20 us at every corner | met; IN moves once at sleep entry (below) |
| R2 | VREF on the OTA's non-inverting input makes the replica loop positive | high | VMR on the non-inverting input (le_analog) | stab, headroom | pm_loop_deg 86.6 at tt with negative-feedback phase; g_200_v 0.35 V, ratio 8.00 | met at every corner |
| R3 | ss_cold, 50 Ohm: header and stage run out of headroom | high | moderate inversion, long L (lower Vt), header may enter triode | headroom at ss_cold | VDDS 0.90 V, G 0.29 V, ratio 8.00, sat_margin 200 mV | met |
| R4 | NF from 200 Ohm 3.5 to 4.0 dB at ss_hot | high | exact noise budget; the devices' own ro sets RL' (no shunt); large gate area against 1/f noise (notes, stage flicker) | noise at every corner; noise budget test | nf_200 3.14 dB at ss_hot, nf_50 4.27 dB | met; the 3 dB stretch is missed at ss_hot |
| R5 | flatness over 1 dB at ss_hot after extraction | medium | C_out budget, RL' lowered by ro | ac | flat_200 0.54 dB at ss_cold (schematic) | open until the stage is drawn |
| R6 | feedback switches far above 5% of RF at ss_cold | high | switches sized at ss_cold with body effect, on the IN side | headroom | ron_200 1.6%, ron_50 2.3% at ss_cold | met |
| R7 | controller draws 4 to 6 uA in sleep at ff_hot; EN needs the clock | high | EN acts on the power path without the clock; clock gated in sleep | sleep at ff_hot; wake with CLK held low | sleep_ua 2.45 uA for the whole IP; wake_noclk 0.20 us at every corner | met; the controller alone draws 2.23 uA against its 0.5 uA budget (notes, controller) |
| R8 | G droops 8 to 25 mV over 50 us at ff_hot; T_TRACK is a cycle count | high | S1 with small devices and 5 pF C_H; S1 recloses on the timer or on BIAS_OK, whichever comes first | wake at every corner | g_droop 1.1 to 8.0 mV (200 Ohm), 12 to 17 mV (50 Ohm); wake 0.20 us at every corner | met; the G figure is a coupling step, not a droop (below) |

S1 is drawn in sg13_lv, not sg13_hv as the plan had it: with 1.2 V gates an sg13_hv pair does not
turn on in the middle of the range at ss_cold (6.8 MOhm at 0.5 V). The lv pair's drift at ff_hot
was 0.07 mV over 50 us in the hold cell's own deck (notes, hold switch).

## Second review

| case | failing case | fix | run | status |
|---|---|---|---|---|
| 1 | CLK stopped: the reconnect timer never counts, S1 never recloses and G drifts | le_bias gives BIAS_OK, at least 1.2 us after EN (1.5 to 2.5 us over the corners in its own deck) from a capacitor charged by the core current; S1 recloses on it without the clock | wake, the sleep with CLK stopped: wake_noclk_us, held by the project's own row wake_noclk (2 us) | fixed |
| 2 | a gain still settling at the end of the record is taken as final | meas.wake takes the final gain from the window before sleep and requires the gain to stay within 0.5 dB to the end of the record, 10 us after the edge, past the S1 reclose; VDDS drift held to 3 mV by the project's own rows vdds_hold_200 and vdds_hold_50 | wake (vdds_drift 0.019 mV or less at every corner); the wake measurement's tests | fixed |

In sleep, G does not droop by leakage: it steps when the header sections open. The drains
of MH and MHW rise to VDD once MSH and MSHW open, and their gate-drain capacitance moves G
by 1.8 mV (200 Ohm) and 17 mV (50 Ohm, with MHW) at tt; the step reverses at the wake, and
the gain is within 0.5 dB 0.2 us after the edge in both settings at every corner. IN moves by
8 to 44 mV at sleep entry from the gate charge of MSP and MFN; the feedback restores it within
the same 0.2 us.
