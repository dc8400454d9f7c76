# LucidEcho

LucidEcho is the receive low-noise amplifier of a handheld ultrasound probe ASIC, on IHP SG13G2
at 1.2 V. It amplifies the signal of a 50 Ohm or 200 Ohm piezo element by 20 dB from its input
pin over 1 to 20 MHz, with a noise figure near 3 dB, sleeps during transmit bursts and returns
to full gain within 2 us of the enable edge.

The input stage is a current-reuse inverter (MN and MP share one current) matched to the
source by its own resistive shunt feedback: 2.2 kOhm for 200 Ohm, 550 Ohm for 50 Ohm, each
through an NMOS switch. Matched, the gain from the pin is RF/Rs - 1 = 10 in both settings. The
stage's current comes from a header whose gate G is driven by a replica loop: a 1/8 copy of
the stage, self-biased, is compared by a 5-transistor OTA with a reference diode fed from a
constant-gm bias, so the stage's gm holds over process and temperature. In sleep the hold
switch S1 opens first and G keeps its voltage on C_H; then the header, the VDDS pin and the
footers open, so the stage draws nothing and wakes on the held bias.

```
 VDD ---+------------------+----------------------------+
        |                  |                            |
   +---------+  IREF   +--------+   S1      C_H         |
   | le_bias |-------->| le_ota |--o/ o--+--||-- VDD    |
   | const-gm|         | VMR  + |        |              |
   +---------+         | VREF - |        G              |
        | IREF_LOOP    +--------+        |              |
   +----v-------------------------------v---------------v----+
   | le_stage: MREF -> VREF; replica 1/8 -> VMR;              |
   |           MH, MHW (hv headers) - MSH, MSHW - VDDS pin    |---- VDDS: 100 nF off chip
   |           - MSP - MP/MN inverter - MFN                   |
   +----------------------------------------------------------+
 IN --+-- le_fbbank (2.2 kOhm / 550 Ohm, NMOS switches) --+-- OUT -> 2 pF || 5 kOhm
 CLK, RST_N, EN, SEL -> le_ctrl -> RUN, TRACK, S200, S50, MSEL, WIDE_B
```

## Results

Every figure is on the schematics (no block is drawn yet) and comes from CI's `signoff run
signoff/lucidecho.toml` (`bash .ci/run` on a clean clone of the commit "Wake drift figures
are in mV", which ended SIGNOFF OPEN). "-" is a corner where the row is not bound and was
not run. Wake, sleep, power and start run the whole circuit with the controller's RTL in
d_cosim, and the sleep bench runs its gate netlist on the kit's cells.

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| gain, 200 Ohm (dB) | 18 to 22 | 20.59 | 20.54 | 20.08 | 20.58 |
| gain, 50 Ohm (dB) | 18 to 22 | 20.48 | 20.60 | 20.29 | 20.39 |
| flatness 1 to 20 MHz, 200 Ohm (dB) | 1.0 | 0.42 | 0.54 | 0.45 | 0.28 |
| flatness 1 to 20 MHz, 50 Ohm (dB) | 1.0 | 0.04 | 0.05 | 0.05 | 0.03 |
| NF at 5 MHz, 200 Ohm (dB) | 3.5 (stretch 3.0) | 2.62 | 2.58 | 3.14 | 2.73 |
| NF at 5 MHz, 50 Ohm (dB) | 5.0 | 3.60 | 3.52 | 4.27 | 3.87 |
| worst S11 1 to 20 MHz, 200 Ohm (dB) | -10 | -24.1 | -20.2 | -19.9 | -23.0 |
| worst S11 1 to 20 MHz, 50 Ohm (dB) | -10 | -31.0 | -27.6 | -25.2 | -24.5 |
| wake after 50 us of sleep, 200 Ohm (us) | 2.0 | 0.20 | 0.20 | 0.20 | 0.20 |
| wake after 50 us of sleep, 50 Ohm (us) | 2.0 | 0.20 | 0.20 | 0.20 | 0.20 |
| wake with CLK stopped, 200 Ohm (us) | 2.0 (own row) | 0.20 | 0.20 | 0.20 | 0.20 |
| VDDS change over a sleep, 200 / 50 Ohm (mV) | 3 (own rows) | 0.010 / 0.012 | 0.010 / 0.011 | 0.009 / 0.012 | 0.013 / 0.019 |
| sleep current, CLK at 50 MHz (uA) | 5.0 at ff_hot | - | - | - | 2.45 |
| active power, 50 Ohm (mW) | 3.0 at tt | 1.85 | - | - | - |
| saturation margin of MN and MP (mV) | 0 at ss_cold | - | 200 | - | - |
| feedback switch Ron, 200 Ohm (% of RF) | 5 | 1.06 | 1.59 | 1.36 | 0.92 |
| feedback switch Ron, 50 Ohm (% of RF) | 5 | 1.34 | 2.30 | 1.99 | 1.06 |
| phase margin, shunt-feedback loop (deg) | 45 | 163.9 | 154.9 | 150.2 | 163.8 |
| phase margin, replica loop (deg) | 45 | 86.6 | 87.5 | 88.1 | 90.8 |
| bias start-up (us) | 2.0 | 0.30 | 0.35 | 0.24 | 0.25 |
| gain over 16 mismatch samples, 200 / 50 Ohm (dB) | 18 to 22 | 20.39 to 20.89 / 20.24 to 20.60 | - | - | - |
| controller bench failures, reset unknowns | 0, 0 | 0, 0 | - | - | - |

Not built yet, and listed in `signoff/pending`: the Verilog-A model and its agreement with
the transistors, the controller's stock-flow run, the drawn stage and feedback bank.

## Set-up

Two commands do all the set-up on a fresh machine with the kit's tools (ngspice, xschem,
Icarus, Yosys, signoff) on the path; each installs the Python packages it needs first. The
first runs the main job, the whole circuit at tt through every bench, printing each bench's
figures and rows (about 20 minutes); the second runs the tests.

    make tt
    make test

`make` alone installs the packages, netlists the xschem leaves and builds the controller
(Icarus image for the co-simulation, Yosys netlist on the kit's cells for the sleep bench).
`make signoff` runs the whole sign-off over every corner, as CI does with `bash .ci/run`.

## Sign-off

The project needs `signoff` (`signoff help`), which runs the benches of `benches/` at the corners of
`signoff/lucidecho.limits.toml` and holds every figure to the specification. Only a last line
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing is listed in
`signoff/pending`, with its figure and reason; CI prints that list.

## Files

| folder | contents |
|---|---|
| design/xschem | the leaves: le_stage, le_fbbank, le_bias, le_ota, le_hold |
| design/spice | le_analog and lucidecho, the controller's co-simulation view |
| design/noise_budget.py | noise factors and the input devices' sizes |
| rtl | le_ctrl, its benches and its synthesis |
| benches | the sign-off benches (plain ngspice decks) and the block decks |
| meas | the Python measurements: NF, S11, wake time |
| tests | the tests of the measurements and the noise budget, planted faults |
| docs | the design review table, the corner crossings |
| notes | design failures, each with its cause and fix |
