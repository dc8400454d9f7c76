# S1's reconnect and the loop's range: the chosen fixes

## S1 recloses onto its own level
In sleep le_ota parks OTA_OUT at 0.56 to 0.76 V, where neither of S1's devices leaks. At the
wake the OTA restarts with S1 still open, and since the replica header's gate was G, the loop
stayed open until S1 closed: OTA_OUT was still near its park level, about 0.4 V above G, and
the charge sharing with C_H (5 pF against some 0.3 pF on OTA_OUT) stepped G by 15 to 17 mV.

Fix: the replica's header sections (MHR, MHRW) take their gate from OTA_OUT through a new
stage pin GR; only the main header (MH, MHW) stays on G. The replica loop (OTA, MHR, VDDR,
VMR) is then closed whenever the OTA runs, S1 or not. During the reconnect delay (60 CLK
cycles or BIAS_OK) OTA_OUT settles to the gate voltage that gives the replica its reference
current, which is the level G held. S1 then closes onto its own level, and with S1 closed the
two nodes carry no DC current between them, so the DC point is unchanged. A small cap_cmim
C_C (20 x 20 um, about 0.6 pF, to VDD like C_H) on OTA_OUT compensates the loop with S1 open;
above the zero of S1 and C_H (1.4 MHz at ss_cold) it is the only capacitance there anyway.
The sleep is unchanged: S1 opens first, the park circuit holds OTA_OUT where S1 does not leak.

First runs of the stab and headroom decks with the schematic stage changed this way (C_C 0.6
pF, scratch decks outside the project): replica loop margin 88 to 90 deg at every corner and
setting (79 to 88 before); DC loop gain as below.

## The loop keeps its range at ss_hot_bcs
Low-sheet rppd raises the constant-gm current by 37 %, so at ss, 1.14 V, 85 C the 200 Ohm
header MH (24 x 5/0.45 um) needs G = 0.135 V, under the OTA's output range (loop gain 11 dB).
Fix: MH gets 40 fingers (200 um) and the replica's MHR 5 (1/8); MHW and MHRW stay at 168 and
21 fingers. The 200 Ohm G rises by 60 to 110 mV, the 50 Ohm G by about 10 mV.

| corner | G 200 (V) | G 50 (V) | loop gain 200 / 50 (dB) | before: G 200, loop gain 200 |
|---|---|---|---|---|
| tt | 0.411 | 0.416 | 42.9 / 47.4 | 0.345, 40.4 |
| ss_cold | 0.288 | 0.291 | 41.7 / 45.6 | 0.227, 38.1 |
| ss_hot | 0.316 | 0.320 | 40.3 / 44.5 | 0.230, 35.1 |
| ff_hot | 0.595 | 0.602 | 35.3 / 44.9 | 0.513, 38.3 |
| ss_hot_bcs | 0.248 | 0.242 | 34.6 / 36.7 | 0.135, 11.0 |

The foot (ss_hot_bcs) and the top (ff_hot, 200 Ohm, where VMR is lowest) now sit at about the
same distance from the 30 dB floor; 32 or 48 fingers push one end under 30 or 33 dB.

## After the review and the drawing
The review (docs/review.md, fourth review) found the fixes sound and four smaller faults, of
which BIAS_OK's timer kicking VP and the untested S1-open loop are fixed. Drawn and run in the
wake bench at five corners, G moves 0.20 to 0.76 mV in the 5 us after S1 recloses, except the
50 Ohm setting at ss_cold with CLK at 50 MHz (4.6 mV): 1.24 us after EN the bias there has not
settled. Making S1 wait for BIAS_OK as well as the timer (1.6 to 2.8 us) would cover it, since
the stage does not need S1 to reach its gain; that is a controller change not made yet.
