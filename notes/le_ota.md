# le_ota: failures met

## Gain near 30 dB with an lv NMOS load
With lv NMOS mirror devices (8/4 um) the OTA gave 30 dB at mid-swing. Cause: the lv NMOS's
intrinsic gain gm/gds is only 25 to 90 for any L up to 16 um at 2.5 uA (the lv PMOS reaches
several hundred), so the load set the output resistance. Fix: sg13_hv_nmos load, 8 x 8/4 um,
gm/gds above 300; 45 dB at tt.

## Output swing capped at the input level plus 0.3 V (closed)
The deck at a 0.45 V common mode keeps 35 dB only from 0.14 to 0.75 V at tt (0.13 to 0.80 V at
ss_cold); 0.9 V needs inputs near 0.6 V. Cause: OUT is the drain of a PMOS of the input pair,
which leaves saturation once it rises past its gate by about |Vtp| (0.4 V); no sizing moves
this (strong-inversion and short-channel pairs were run: 0.62 to 0.75 V at most). At the hot
corners the gain at 0.15 V also falls to 32 dB. The loop's G range, or its common mode,
decides whether this matters.
Closed by the hv pair below: at a 0.45 V common mode the 35 dB range is now 0.12 to 0.91 V
at tt.

## Input pair in triode at ff_hot: replica loop gain 9.5 dB
At ff_hot VMR = VREF = 0.185 V and G = 0.51 V (200 Ohm): the lv pair (4 x 8/4 um) sat with
its source at 0.66 V, below G plus vdsat, and both pair devices were in triode (loop gain
9.5 / 20.3 dB; 28.5 dB at ss_hot, 200 Ohm, too). Cause: the pair's |Vgs| (0.47 V) was too
small for the highest G, while the hv load held the mirror side at 0.58 V at tt (20 mV of
margin). A narrower lv pair raised |Vgs| only in strong inversion, where vdsat rose with it
(at ff_hot an 8/4 um pair had 0.26 V across and gm/gds 24). Fix: an hv PMOS pair, 80 x 10/1 um,
n-well at VDD, in weak inversion: |Vgs| 0.57 V at ff_hot to 0.66 V at ss_cold, the body effect
tracking VDD; tail = IBIAS (1.3 uA a side at tt) for the ss_cold headroom, hv tail and mirror,
mirror L 8 um for the gain. Pair margins now 147 mV or more, replica loop 35.1 dB or more
and 80 deg or more at every corner and setting (stab bench). The hv pair puts about 0.28 pF
on OUT (0.05 pF before): its open-loop output time constant is now 2 to 3 us, which the wake
reconnect sees.
