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

RESULTS_TABLE

## Set-up

Two commands do all the set-up on a fresh machine with the kit's tools (ngspice, xschem,
Icarus, Yosys, signoff) on the path. The first builds everything and runs the main job, the
whole sign-off over every corner, which ends by printing its table; the second runs the tests.

    bash .ci/run
    make test

`make` alone netlists the xschem leaves and builds the controller (Icarus image for the
co-simulation, Yosys netlist on the kit's cells for the sleep bench). `make signoff` runs the
sign-off alone.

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
| docs | the design review table |
| notes | design failures, each with its cause and fix |
