# VDDS after a setting change: the chosen fix

## The case
SEL may change while the amplifier sleeps. The stage's own current differs fivefold between
the settings, so VDDS, the inverter's supply on its 100 nF, sits 180 mV (tt), 230 mV (ff_hot)
and 235 mV (ss_hot_bcs) apart in the two settings (headroom bench: 0.644 / 0.824 V at tt,
0.514 / 0.744 V at ff_hot, 0.694 / 0.929 V at ss_hot_bcs). G is nearly the same in both
settings (0.411 / 0.416 V at tt), because MHW is sized with MH for the fivefold current, so
the header supplies the new setting's current from the held G at once. What it can't do is
move 18 to 23.5 nC on the 100 nF: from 200 to 50 Ohm its surplus of about 1.1 mA slews VDDS
at 11 to 13 mV/us, and from 50 to 200 Ohm VDDS decays through the stage over tens of
microseconds. The gain follows VDDS, so the wake takes 7.6 to over 50 us.

## The fix: a slew assist for a wake into a changed setting
A new leaf, le_slew, between VDD, VSS and the VDDS pin:
- a comparator of VDDS against the replica's rail VDDR (a new le_stage pin). The replica is
  self-biased at the new setting's current through its own header on GR, so VDDR is the
  VDDS that the new setting needs. It settles as fast as the replica loop does, that is as
  fast as VREF (the bias fix of the same work);
- an sg13_hv PMOS pull-up from VDD to VDDS and an NMOS pull-down from VDDS to VSS, each
  about 20 mA at the worst corner, so 235 mV on 100 nF takes about 1.2 us;
- both pulls, and the comparator's own current, on only while SLEW is high. SLEW comes from
  le_ctrl: high from RUN's rise until S1 recloses, on a wake whose setting differs from the
  one the amplifier went to sleep in; low in sleep, after reset and on every warm wake.
While SLEW is high the comparator switches one pull or the other, so VDDS follows VDDR with
a ripple of a few mV (20 mA for a 10 ns decision on 100 nF is 2 mV). The pull gates switch
in 10 to 20 ns so that the bypass's 1 nH sees a slow di/dt. When SLEW falls the header,
now at the new setting's current, holds VDDS where the assist left it.

## Why not the switched inverter sections
Sections switched with SEL at equal current density keep VDDS the same in both settings,
but the drawn stage would have to be redrawn as sections with series switches in its signal
path or gate switches on IN, the idle sections add C_in at 200 Ohm (S11 and NF), and the
50 Ohm current would fall with its gm and the matched gain. The assist adds a block beside
a drawn stage that keeps its sizes, and costs nothing in normal operation.

## Open for the review
Headroom of the comparator over 0.51 to 0.93 V at ss_cold and ff_hot; leakage of the off
pulls onto VDDS and from VDD in sleep (the sleep row at ff_hot, VDDS's 3 mV hold); the
comparator's kickback onto VDDR and so onto the replica loop; the limit cycle with the
bypass's 1 nH and 20 mOhm; noise (the off pulls on VDDS, which the 100 nF shorts); a warm
wake, in which SLEW stays low.

## After the review
A reviewer with no part in the proposal ran scratch decks of it outside the project (extracted
stage and bank, an ideal comparator with 10 ns delay, kit devices for the pulls, S1 open). Its
findings, with what was changed:
- VDDR is no reference at the wake. In sleep the OTA parks OTA_OUT, which is now the replica
  headers' gate, at 0.69 to 0.82 V; at RUN the replica collapses (VDDR 0.28 V at tt, below
  zero at ss_hot_bcs) and is within 5 mV of its level only 1.5 to 2.3 us after RUN. The assist
  then first pulls VDDS the wrong way: 28 mV short at tt and 265 mV at ss_hot_bcs after a
  1.2 us window. Changed: le_slew carries its own 1/40 copy of the stage branch, its headers on
  the held G with a wide section on WIDE_B, powered only while SLEW is high. Its rail settles
  in tens of ns, and since G is nearly the same in both settings it is the new setting's VDDS.
- A window that ends when S1 recloses (1.2 us at CLK 50 MHz) leaves no margin. Changed: SLEW
  stays high until the next sleep, and le_slew ends its pull at the first crossing.
- Switched pulls sized for 20 mA at ss carry 70 / 42 mA at ff_hot, and bang-bang around the
  reference rings at 35 to 50 MHz through the bypass's 1 nH (-23 to +13 mV on the die side).
  Changed: one direction latched after a blanking time, one crossing, then off; the pulls'
  current bounded over the corners and their gate edges slowed.
- The comparator's common mode (0.51 to 0.93 V) fits neither a plain lv NMOS pair with a
  mirror load nor a PMOS pair; a continuous-time comparator avoids kickback.
- SLEW comes from the controller's record of the setting, not from the measured error, so a
  reset with SEL changed, or a sleep a few us after a setting change while awake, wakes with
  VDDS off and no assist. Not changed: a wake after reset is a cold start (G holds no level),
  and the datasheet states both cases.
- Held: VDDR equals VDDS at DC (0.05 uV at tt); sleep leakage of the pulls at ff_hot 29 nA
  from VDD and 0.14 uA from VDDS (0.07 mV over 50 us); noise in normal operation negligible.
The reviewer judged the switched inverter sections the better choice for the wake row, since
they remove the move, and pointed out that they keep C_in and the 50 Ohm current as they are.
Their cost is the 200 Ohm gm at equal current density (gm/ID 21 today against 14), about a
third, which the 200 Ohm NF (0.2 to 0.5 dB of margin) may not afford, and a redrawn stage.
The assist was kept for this change; the sections stay the alternative if it misses.

## Three attempts, and where the change wake stands
1. The assist against VDDR (the proposal above): shown wrong by the review's scratch runs, VDDS
   first pulled the wrong way (28 mV short at tt, 265 mV at ss_hot_bcs).
2. The assist against its own 1/8 copy of the stage on the held G, one latched pull (le_slew,
   notes on it): VDDS within 5 mV of its new level 0.72 to 1.43 us after EN at tt, ss_hot,
   ff_hot and ss_hot_bcs, both ways. The gain at 2 us was still 7 to 17 dB low (200 to 50 Ohm)
   and 26 to 33 dB low (50 to 200 Ohm): the quiescent level of IN moves 83 to 107 mV between the
   settings (0.251 / 0.334 V at tt, 0.185 / 0.290 V at ff_hot), and the 100 nF coupling
   capacitor, recharged only through the matched source (about 2 Rs x 100 nF, 10 to 40 us),
   holds the old level. With the capacitor preset to the new level the gain was within +0.06
   to +0.26 dB at 2 us.
3. A pin precharge in the same leaf: a pull on IN through the coupling capacitor steps the pin
   by I x Rs, so its comparator stops at once; and from 50 to 200 Ohm the 5.5 to 7 mA needed
   would put the pin 1.1 to 1.5 V below ground. No pull inside the rails can do it.
So the wake into a changed setting is out of reach with this stage: both VDDS and the pin's
quiescent level differ between the settings. It needs the same quiescent point in both, which
is what inverter sections switched at equal current density give (the review's alternative,
at a cost in the 200 Ohm gm and NF still to be measured on a redrawn stage). The assist was
taken out (it also broke the ss_cold operating point and slowed the wake bench past its
30 minutes). The wake bench runs both change wakes with CLK at 50 MHz, and the wake rows,
which fold them in, stay listed with their figures.
