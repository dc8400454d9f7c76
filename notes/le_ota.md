# le_ota: failures met

## Gain near 30 dB with an lv NMOS load
With lv NMOS mirror devices (8/4 um) the OTA gave 30 dB at mid-swing. Cause: the lv NMOS's
intrinsic gain gm/gds is only 25 to 90 for any L up to 16 um at 2.5 uA (the lv PMOS reaches
several hundred), so the load set the output resistance. Fix: sg13_hv_nmos load, 8 x 8/4 um,
gm/gds above 300; 45 dB at tt.

## Output swing capped at the input level plus 0.3 V (open)
The deck at a 0.45 V common mode keeps 35 dB only from 0.14 to 0.75 V at tt (0.13 to 0.80 V at
ss_cold); 0.9 V needs inputs near 0.6 V. Cause: OUT is the drain of a PMOS of the input pair,
which leaves saturation once it rises past its gate by about |Vtp| (0.4 V); no sizing moves
this (strong-inversion and short-channel pairs were run: 0.62 to 0.75 V at most). At the hot
corners the gain at 0.15 V also falls to 32 dB. The loop's G range, or its common mode,
decides whether this matters.
