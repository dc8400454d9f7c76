# Wake bench: one run for three sleeps

**Seen.** Running the three sleeps as three transients of one deck (alterparam and reset
between them) gave a dead amplifier in the second and third: VDDS at its reset level, G at
7 mV, and a wake time of 0.2 us, because the gain before and after the "sleep" was the
same. ngspice's Icarus co-simulation runs once per process ("This VVP simulation has already
run and can not be reused"), and three copies of lucidecho in one deck fail the same way.

**Fix.** One transient with three sleeps (200 Ohm, 200 Ohm with CLK stopped, 50 Ohm after a
setting change while awake), each measured in its own window. meas.wake now refuses a record
whose gain does not drop by 6 dB in sleep, so a dead amplifier can't pass again.

**Seen next.** With the CLK-stopped sleep placed 98 us after a change from 50 back to 200
Ohm, its wake read as a lower bound of 10 us at ff_hot: VDDS was still falling 1.7 mV in
5 us before the sleep, so the gain before the sleep was not the settled gain.

**Fix.** The CLK-stopped sleep comes before the setting change, 60 us after the first wake.
The settling of VDDS after a change from 50 to 200 Ohm (tens of us) is a stated behaviour,
not bound by a row.
