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
