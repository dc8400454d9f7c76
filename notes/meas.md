# Measurements and noise budget: failures met

## A cut raw file read as a good one
spicelib 1.6.4's `RawRead` returns no plot, and no error, for a file cut inside its header;
for an ascii file cut inside its last number it returns that number, wrong
(`2.53e-09` read as `2.53e+00`). Cause: it stops at the end of the file without checking what
the header promised. Fix (meas/raw.py): no plot is an error; the count of `Plotname:` headers
must equal the plots read; an ascii file must end with the empty line ngspice writes after
every point. A first check (a final newline) let a one-byte cut through, since ngspice's last
point ends in two. Binary data cut short is caught by spicelib itself.

## Output level read as gain in the wake
A plain one-period I/Q sum leaks a ramp of the output's level into the tone's amplitude. With
the level settling by ten times the tone's amplitude, a 1.33 us wake read 1.72 us. A fit of
offset, ramp and tone in each window removed the ramp but biased the amplitude by up to
0.13 dB, depending on the tone's phase, whenever the amplitude itself was changing. Fix: take
a one-period moving average (it holds the level and none of the tone) off the signal before
the I/Q sum. Each amplitude then uses one period either side of its centre, so the reference
before sleep ends a quarter period before the falling edge plus that period.

## ngspice noise at one frequency
`noise ... lin 1 5e6 5e6` leaves `onoise_spectrum` a scalar: `onoise_spectrum[0]` is an error
("indexing a scalar"). Fix: use the vector's name alone.

## The first design point's noise (L 0.13 um, gm/ID 15 at 1 mA, RL' 1.3 kOhm)
The budget printed NF 3.19 / 3.53 dB (200 Ohm, 27 / 85 C) and 6.1 / 6.6 dB (50 Ohm) against
limits of 3.5 and 5 dB. Cause: at L 0.13 um the devices' 1/f corner lies at a few MHz; gamma
at 5 MHz is 1.6 (200 Ohm) and 2.7 (50 Ohm), against about 0.75 above 100 MHz. Also
the devices' own ro is 1.3 kOhm at 0.31 mA and 0.55 kOhm at 0.89 mA, so RL' of 1.3 kOhm holds
for 200 Ohm only. Longer channels, from the same script: L 0.35 um gives gamma 1.1 / 1.4, NF
2.9 / 4.9 dB hot, ro 2.6 / 1.1 kOhm, with W 240 um (MN) and 830 um (MP), which input
capacitance must then allow.

## Wake read at the lock-in's floor
All twelve wake figures of a sign-off run read 0.200 to 0.203 us with the 5 MHz tone. Cause:
the one-period lock-in trusts an amplitude only once its window lies after the edge, so no
figure can be below one period. A short free fit of level and tone is no cure: below a period
a ramp of the level looks like the tone's quadrature, and a gain moving within the window
biases the amplitude by about (dg/dt)/(g w), +1 dB at the crossing of a 30 ns recovery. Fix:
each tone is held in the phase it had before the sleep (a real gain: a level can then be
taken for gain only where the tone crosses zero), the level is a polynomial over the fit,
with fewer terms than the tone's zero crossings in it, and the gain is piecewise linear on
knots 5 ns apart. Fits of two periods (quadratic level) and, where those misfit, one period
(linear level) slide by one knot; a knot no fit reads counts as outside the band. A 30 ns
recovery (80 ns wake) now reads 79.3 ns, also from steps of 10 ns through a cubic; a linear
interpolation read the same record 2 ns late, its gain before the sleep 0.25 dB
uneven. The bench's tt run reads 15.8, 16.1 and 10.0 ns: the output's level settles in about
15 ns after EN, and the gain is read in the band from the first knot the level allows.
Limits: a level that moves on the tone's own time scale reads late (a 0.1 V level settling
with 30 ns reads 94 ns against 80), and a level step within one period of the edge hides
the gain until the step (a step at 60 ns with the gain already back reads 65 ns).

## A late level step read as a gain change (open)
**Seen.** With the gain back at the edge, a step of the output's level of 5 % of the tone a
microsecond later, sharp or settling with 30 ns, reads as a 1 us wake: fits that straddle the
step absorb it in the gain's knots near the tone's zero crossings and still fit within 2 % of
the tone. In the old bench this was S1's reconnect moving OUT by about a millivolt against a
4.4 mV tone (the 50 Ohm setting driven from 200 Ohm).
**Tried, dropped.** The two-period fit held one level step more (sharp at any sample, or
settling with 3 to 300 ns from any knot), chosen by the residual it takes. It cleared the test
records, but on the bench's ff_hot record it read isolated knots every 0.6 us at -0.68 dB and a
9.6 us wake where the gain never left the band (0.013 us without it). Limiting the step to a
share of the residual or to the window's inside did not cure it.
**Fix for now.** The bench's tone is 5 mV at the pin in both settings, each from its own
source, so a millivolt step is 2 % of the 50 mV output tone (1.25 % reads no delay). The tests
of a late step of 5 % and 30 % of the tone stay in; four of the six are listed misses.
