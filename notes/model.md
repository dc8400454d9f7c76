# Model bench: failures met

## The model's OSDI file was not loaded
Every model deck stopped with "Unknown model type lucidecho", although the run folder's
`.spiceinit` loaded it. Cause: signoff sets `SPICE_USERINIT_DIR` for its own decks, and ngspice
then reads `.spiceinit` from that folder, not from the working folder. Fix: model/fit.py runs
ngspice with `SPICE_USERINIT_DIR` set to the corner's run folder.

## Output resistance alone: 0.66 dB off at 5 MHz
With OUT driven through a resistance only (1.2 kOhm at tt, 200 Ohm setting), the best
two-pole fit put its second pole at the bound and missed the transistors by 0.66 dB at 5 MHz
and 1.5 dB at 100 MHz. Cause: the output impedance with the pin held is 1.2 kOhm in parallel
with 1.03 pF, a clean R || C up to 200 MHz, so the load's pole lies near 55 MHz and not at
the 82 MHz that the resistance alone gives. Fix: the model's output has a capacitance,
fitted with the resistance. The fit then holds within 0.09 dB from 1 to 200 MHz, and the
gain error at 5 MHz is 0.005 to 0.011 dB at the four corners.

## Noise counted twice
The model's NF read 0.1 dB above the transistors' at 200 Ohm (tt). Cause: the fixture's
ESD pair makes noise of its own, which the transistors' .noise holds and the fit gave to the
amplifier, and which the model's fixture adds again. Fix: the fixture's own noise is taken
from a run of the model with its noise off, and only the rest is fitted.

## Transient stopped at the wake edge
The transistors' wake run stopped with 'Timestep too small' at the end of EN's rise, with
10 fF on the EN node behind its 50 Ohm. Without the capacitor (EN drives nothing in that
deck) it runs at all four corners.

## The 50 Ohm wake reads 1.2 us
In the 50 Ohm setting meas.wake reads 1.2 to 1.3 us at every corner: the output's level moves
by about 10 mV for a moment when S1 recloses, 1.2 us after EN, and the knots around it are
unread. The gain itself is back within 5 to 10 ns. The model has no event for S1, so its
wake time constant is fitted to the transistors' wake read before S1 recloses; the
whole-record figure is printed beside it.

## The model's wake reading is not monotonic
At tt (200 Ohm) the model's wake read 21, 20, 17, 17, 18, 19 and 21 ns for time constants of
0.5 to 5 ns: below a few ns the output's own pole and the 5 ns knots set the reading. So the
fit tries the first-order constant and its half and quarter, and keeps the one read closest
to the transistors'.

## The model's input did not follow the gain
The transistors' input rises with frequency as the gain falls (tt, 200 Ohm: 187 + 6.6j Ohm at
5 MHz, 197 + 25j Ohm at 20 MHz). The model's input was a resistance and a capacitance to Vq,
whose best capacitance was below zero and held at zero, so the model's worst S11 from 1 to
20 MHz was lower than the transistors' (tt, 200 Ohm: -30.9 against -24.0 dB; ss_cold: -34.3
against -20.6 dB). Cause: the stage is matched by its own shunt feedback, so its input
admittance is (1 - A) times the feedback's admittance, A the loaded gain v(out)/v(pin), and it
follows the gain's poles. Fix: the model has the feedback, RF parallel CF from IN to OUT, and a
gate capacitance CIN to ground. The three are fitted by linear least squares to the
transistors' input admittance from 1 to 20 MHz, with A taken from the transistors' own ac run.
Over the four corners RF is 2.03 to 2.47 kOhm in the 200 Ohm setting and 509 to 620 Ohm in the
50 Ohm one, CF 0.51 to 0.55 pF and CIN 2.2 to 3.3 pF. The output with the pin held now holds
the feedback too, so the gain's own output impedance is the one with the pin held less the
feedback's, and the gain is fitted to v(out)/v(pin) less the feedback's own path to OUT.

The fitted gain alone is nearly flat: its first pole lies at 3.8 to 4.2 GHz in the 200 Ohm
setting and 5.8 to 6.9 GHz in the 50 Ohm one, and in the 200 Ohm setting the second sits at
the fit's 1 THz bound at tt, ss_cold and ss_hot. The pole of the loaded output near 60 MHz is
now the output node's, through rout, RF and CF (59 MHz at tt, 200 Ohm). The swing limits are
those of the gain's open-circuit voltage, which drives through rout (0.6 to 3.4 kOhm); they
reach 2.0 V at ss_cold and act as a limit on the output current.

The feedback conductance alone, with CIN and no CF, was tried first. Its CIN took up CF's
Miller part (7.8 to 9.3 pF at tt and ss_hot), and its worst S11 missed the transistors' by
1.48 dB at ss_hot in the 200 Ohm setting (-18.81 against -20.28 dB) and by 0.07 to 0.27 dB in
the other three cases run (tt in both settings, ss_hot at 50 Ohm). With CF the model's worst S11 is within 0.05 dB of the
transistors' at the four corners in both settings.

| corner | gain error (dB) | S11 200 Ohm, model / transistors (dB) | S11 50 Ohm, model / transistors (dB) | NF 200 Ohm (dB) | NF 50 Ohm (dB) |
|---|---|---|---|---|---|
| tt | 0.004 | -24.01 / -23.96 | -30.24 / -30.28 | 2.574 / 2.565 | 3.560 / 3.584 |
| ss_cold | 0.005 | -20.68 / -20.65 | -27.83 / -27.86 | 2.525 / 2.517 | 3.522 / 3.489 |
| ss_hot | 0.005 | -20.30 / -20.28 | -25.31 / -25.33 | 3.090 / 3.083 | 4.287 / 4.259 |
| ff_hot | 0.003 | -23.31 / -23.29 | -24.92 / -24.93 | 2.758 / 2.748 | 3.826 / 3.896 |

Asleep, the model's OUT rests at Vq through rout and its input with it through RF. The input
is then no longer matched: in the wake bench the pin carries 3.8 mVpp asleep against the
transistors' 3.9 mVpp, where the former model kept 1.9 mVpp.

## The model's gain fell away from its fit above 20 MHz
The former fit held the transistors' v(out)/v(pin) within 0.05 dB at 1, 5, 20, 50, 100 and
200 MHz, but the model simulated with that card read 20.14 against 20.24 dB at 20 MHz and 3.79
against 9.19 dB at 200 MHz (tt, 200 Ohm). Cause: the fit took rout parallel cout as the source
impedance of the open-circuit output, while the model drives its current through rout into
cout and the load in parallel, which adds a pole. The model's own equation with that card
gives the simulated 20.14, 12.31 and 3.79 dB at 20, 100 and 200 MHz. Fix: the fit now uses the
model's output equation (loaded_gain and core_gain in the fit). The model
simulated with the fitted card is within 0.013 dB and 0.7 degrees of the transistors from 1 to
200 MHz at the four corners.

## The pin's divider no longer refers the noise
The noise fit multiplied the transistors' added noise, referred to the source, by
|v(pin)/v(src)|^2, which is the density at the pin of an amplifier whose input does not hear
its own output. Through the feedback the model's noise source reaches the source by another
path: the density fitted through the model's own transfer is 3.4 times the pin's (tt,
200 Ohm: 1.94e-18 against 5.74e-19 V^2/Hz). Fix: the fit runs the model
once more with its noise at 1e-18 V^2/Hz and no flicker, and takes the model's own transfer
from that run less the fixture's. The model's NF at 5 MHz stays within 0.070 dB of the
transistors' at the four corners, as before.

## The compression point does not scale with the limits
The swing limits were scaled once by the ratio of the transistors' compression point to the
model's. With the feedback this left the model 0.9% low at tt in the 200 Ohm setting (461.8
against 466.2 mVpp). Cause: the compression point read at the tone's steps does not grow in
proportion to the limits. With the limits scaled by 0.97 to 1.03 (ss_hot, 50 Ohm) it grew 1.0
to 1.3 times as fast in log, varying from one pair of trials to the next. Fix: a second model
run and a secant step in log through the two. The model's 1 dB compression is then within 0.3%
of the transistors' in both settings at the four corners.

## NF away from the fitted point: one noise voltage for the whole stage
All of the model's noise was one voltage at the gain's input, fitted from the setting's own
source. In the 50 Ohm setting at ss_hot its NF read 4.57 against the transistors' 4.97 dB at
2 MHz and 4.25 against 3.86 dB at 20 MHz, within 0.03 dB at 5 MHz. From a 100 Ohm source (the
former card through this bench's noise deck) it read 0.28 to 0.44 dB high in the 200 Ohm setting
and 0.17 to 0.72 dB low in the 50 Ohm one at 2, 5 and 20 MHz. Cause: RF's own thermal noise, 4kT/RF into the pin, is a current: its
share of the NF scales with the source resistance and follows the feedback's transfer, not
the gain's input. A voltage fitted at one source resistance carries it only there. Fix: RF
makes its thermal noise at the run's temperature, and the gain's input has a noise voltage
and a noise current, each white plus flicker. The fit reads each setting from 200 and 50 Ohm
and takes the model's transfers from three model runs (input noise off, a unit voltage alone,
a unit current alone). With RF's noise in place the fitted current is negligible (below
1e-26 A^2/Hz in the band, under 0.1% of the added noise from 200 Ohm): RF's thermal noise
was the stage's input current.

## The bias loop's noise below 1 MHz does not fit a power law
Fitted from 100 kHz to 20 MHz, the 50 Ohm setting's NF was still 0.35 dB high at 2 MHz and
0.22 dB low at 20 MHz (tt). Cause: its added noise falls as f^-2.2 from 100 to 600 kHz (the
replica loop's noise on the header's gate) and then as 1/f, which no single white-plus-flicker
term follows. Fix: the noise is fitted over the amplifier's band, 1 to 20 MHz; below 1 MHz the
model's noise is an extrapolation and reads low in the 50 Ohm setting.

## The noise fit stopped in a local minimum
A least-squares fit in log of the six noise values (white, flicker and exponent of the voltage
and the current) from fixed starts ended with the current's white density at 4e-34 A^2/Hz and
its exponent at the bound (tt, 200 Ohm), where the pointwise solution held 1e-26. Fix: for each
pair of exponents on a grid (0.5 to 3 by 0.05) the four densities are a linear least squares
in the relative error with none below zero, and the best pair is kept.

## Figures outside the fit
The gain's two poles and the feedback are fitted from 1 to 200 MHz, so the 5 MHz gain error is
the fit's residual. The bench also prints cases that the fit does not see: the gain at
100 kHz, NF from 100 Ohm (2, 5 and 20 MHz), and a 10 MHz tone's 1 dB point (200 Ohm setting,
the one whose 1 dB point is the lower). NF at 2 and 20 MHz from the setting's own source lie
inside the noise fit's band: they test its shape, not an unfitted case. The 1 dB point at
5 MHz is the transistors' by construction (the swing limits are scaled until it is).

The gain at 100 kHz is 0.16 dB high in the 50 Ohm setting at tt and ss_hot: the transistors'
gain falls there and the model's does not. The model has no VDDS pin, so the header's supply
node, whose 100 nF bypass is 16 Ohm at 100 kHz, is not in it.

## Wake deck through lucidecho's drive cells
The transistors' wake deck was run once through lucidecho's own delay cell and inverters with
a stand-in controller. At tt the wake read the same (15 ns and 5.2 ns before S1 recloses)
with 30% more run time, so the deck keeps its timed controls; only the reconnect timer comes
from the controller's RTL (ReconnectCycles at the fastest CLK), and the load from the fixture.

## Five corners with the noise voltage and current
Model against transistors, the worse setting unless named (signoff sim ... model, this
revision, schematic le_bias, le_ota, le_hold with the drawn stage and bank extracted):

| corner | gain error 5 MHz (dB) | gain error 100 kHz (dB) | NF error 2 and 20 MHz (dB) | NF error from 100 Ohm (dB) | 1 dB point 10 MHz, 200 Ohm, model / transistors (mVpp) |
|---|---|---|---|---|---|
| tt | 0.004 | 0.164 | 0.014 | 0.010 | 463.3 / 465.8 |
| ss_cold | 0.005 | 0.139 | 0.005 | 0.004 | 619.1 / 625.2 |
| ss_hot | 0.005 | 0.157 | 0.007 | 0.005 | 458.6 / 461.4 |
| ss_hot_bcs | 0.003 | 0.260 | 0.008 | 0.006 | 470.9 / 473.4 |
| ff_hot | 0.003 | 0.220 | 0.032 | 0.024 | 250.8 / 251.9 |

The 100 kHz error is the 50 Ohm setting's at every corner (the missing VDDS, above). The tone
now steps every 2.5 periods, at 5 MHz too (3 before): the transistors' 5 MHz 1 dB point moved
by 0.2% (tt, 200 Ohm: 465.2 against 466.2 mVpp). The bench's own time, run alone against the
former revision at the same moment: tt 32.4 against 28.3 s, ss_hot 25.3 against 23.5 s; the
four added noise runs each repeat an operating point, whose gmin stepping fails at tt before
source stepping converges.
