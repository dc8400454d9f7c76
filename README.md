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

Every figure below comes from CI's `signoff run signoff/lucidecho.toml` (`bash .ci/run` on a
clean clone of the commit "Sleep bench: awake with CLK stopped", which ended SIGNOFF OPEN on
the model and flow rows alone). The stage and the feedback bank are drawn and simulated
extracted (capacitance only); le_bias, le_ota and le_hold are schematics. Every figure is
therefore "extracted core": the drawn cells extracted, the rest schematic. "-" is a corner
where the row is not bound and was not run. Wake, power and start run the whole circuit with
the controller's RTL in d_cosim, and the sleep bench runs its gate netlist on the kit's cells.

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| gain, 200 Ohm (dB) | 18 to 22 | 20.76 | 20.76 | 20.23 | 20.53 |
| gain, 50 Ohm (dB) | 18 to 22 | 20.53 | 20.69 | 20.34 | 20.32 |
| flatness 1 to 20 MHz, 200 Ohm (dB) | 1.0 | 0.46 | 0.59 | 0.50 | 0.31 |
| flatness 1 to 20 MHz, 50 Ohm (dB) | 1.0 | 0.05 | 0.06 | 0.05 | 0.03 |
| NF at 5 MHz, 200 Ohm (dB) | 3.5 (stretch 3.0) | 2.56 | 2.52 | 3.08 | 2.75 |
| NF at 5 MHz, 50 Ohm (dB) | 5.0 | 3.58 | 3.49 | 4.26 | 3.90 |
| worst S11 1 to 20 MHz, 200 Ohm (dB) | -10 | -24.0 | -20.6 | -20.3 | -23.3 |
| worst S11 1 to 20 MHz, 50 Ohm (dB) | -10 | -30.3 | -27.9 | -25.3 | -24.9 |
| wake after 50 us of sleep, 200 Ohm (us) | 2.0 | 0.016 | 0.016 | 0.018 | 0.015 |
| wake after 50 us of sleep, 50 Ohm (us) | 2.0 | 0.010 | 0.010 | 1.40 | 0.010 |
| wake with CLK stopped, 200 Ohm (us) | 2.0 (own row) | 0.016 | 0.016 | 0.018 | 0.015 |
| quiescent offset before sleep, 200 / 50 Ohm (mV) | 5 (own rows) | 0.20 / 0.02 | 0.44 / 0.02 | 0.31 / 0.01 | 0.24 / 0.02 |
| gain before sleep against small-signal, 200 / 50 Ohm (dB) | 0.2 (own rows) | 0.006 / 0.000 | 0.014 / 0.000 | 0.007 / 0.000 | 0.001 / 0.000 |
| G drift over a sleep, after the entry step (mV) | 1.0 (own row) | 0.32 | 0.21 | 0.21 | 0.46 |
| VDDS change over a sleep, 200 / 50 Ohm (mV) | 3 (own rows) | 0.000 / 0.000 | 0.000 / 0.000 | 0.001 / 0.001 | 0.004 / 0.003 |
| sleep current, CLK at 50 MHz, 200 Ohm (uA) | 5.0 at ff_hot | - | - | - | 1.46 |
| active power, 50 Ohm (mW) | 3.0 at tt | 1.87 | - | - | - |
| saturation margin of MN and MP (mV) | 0 at ss_cold | - | 202 | - | - |
| feedback switch Ron, 200 Ohm (% of RF) | 5 | 1.06 | 1.60 | 1.37 | 0.92 |
| feedback switch Ron, 50 Ohm (% of RF) | 5 | 1.35 | 2.32 | 2.00 | 1.05 |
| phase margin, shunt-feedback loop (deg) | 45 | 166.9 | 157.3 | 150.3 | 164.9 |
| phase margin, replica loop (deg) | 45 | 82.0 | 84.3 | 84.0 | 79.3 |
| replica loop DC gain, worse setting (dB) | 30 (own row) | 40.4 | 38.1 | 35.1 | 38.3 |
| bias start-up (us) | 2.0 | 0.32 | 0.36 | 0.25 | 0.26 |
| gain over 16 mismatch samples, 200 / 50 Ohm (dB) | 18 to 22 | 20.43 to 21.09 / 20.32 to 20.65 | - | - | - |
| controller bench failures, reset unknowns | 0, 0 | 0, 0 | - | - | - |

The drawn cells' own sign-off (same CI run) ended SIGNOFF PASS for both: `signoff/le_stage.toml`
(DRC, LVS, pex; main-to-replica current ratio within 7.6 to 8.4 over 16 mismatch samples,
7.74 at worst) and `signoff/le_fbbank.toml` (DRC, LVS, pex; selected switch's share of RF, 2.30%
at worst, and its two planted faults caught by LVS). The stage is 78.4 x 118.4 um, the bank
23.7 x 22.2 um.

The 50 Ohm wake at ss_hot (1.40 us) is the hold switch's reconnect, not the stage: in that
record the gain is within 0.01 dB of its value before the sleep from 0.1 to 0.9 us after EN,
and moves again for a moment when S1 recloses 1.2 us after EN (the reconnect timer at 50 MHz),
because the OTA's output, open while S1 was open, has drifted from G (12 to 14 mV in the
crossings' records). Not built yet, and
listed in `signoff/pending`: the Verilog-A model and its agreement with the transistors, the
controller's stock-flow run, the model's circuit fault and the datasheet. Also listed there:
the sleep bench's 50 Ohm setting and two findings of the corner crossings
(`docs/crossings.md`).

<p>
<img src="docs/le_stage_layout.png" width="300" alt="le_stage layout">
<img src="docs/le_fbbank_layout.png" width="300" alt="le_fbbank layout">
</p>

The drawn stage (left: headers at the top, then MSP, MP, MN and the footers, each row with its
replica units at the centre and dummies at the ends) and the feedback bank (right: five equal
rppd units between two dummies, the switches above), as `make layout-png` draws them with
KLayout from the GDS that the layout scripts write.

## Set-up

Two commands do all the set-up on a fresh machine with the kit's tools (ngspice, xschem,
KLayout, Magic, Netgen, Icarus, Yosys, signoff) on the path; each installs the Python packages
it needs first. The first runs the main job: it draws and extracts the core, then runs the
whole circuit at tt through every bench and ends with the table of every row at tt; the
second runs the tests.

    make tt
    make test

`make` alone installs the packages, netlists the xschem leaves, draws le_stage and le_fbbank
(`build/gds/`), extracts them with their parallel fingers merged (`build/extracted/`), and
builds the controller (Icarus image for the co-simulation, Yosys netlist on the kit's cells
for the sleep bench). `make signoff` runs the main sign-off over every corner; CI runs it and
the two drawn cells' configurations with `bash .ci/run`. `make crossings` runs the corner
crossings outside CI and writes `docs/crossings_results.md`.

## Sign-off

The project needs `signoff` (`signoff help`), which runs the benches of `benches/` at the corners of
`signoff/lucidecho.limits.toml` and holds every figure to the specification, and signs off the
drawn cells (`signoff/le_stage.toml`, `signoff/le_fbbank.toml`: DRC, LVS, extraction and one row
each). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing is listed in
`signoff/pending`, with its figure and reason; CI prints that list.

## Files

| folder | contents |
|---|---|
| design/xschem | the leaves: le_stage, le_fbbank, le_bias, le_ota, le_hold |
| design/spice | le_analog and lucidecho, the controller's co-simulation view |
| design/noise_budget.py | noise factors and the input devices' sizes |
| layout | the KLayout scripts of le_stage and le_fbbank, the finger merge of their extraction, the picture script |
| rtl | le_ctrl, its benches and its synthesis |
| benches | the sign-off benches (plain ngspice decks) and the block decks |
| meas | the Python measurements: NF, S11, wake time |
| tests | the tests of the measurements and the noise budget, planted faults |
| docs | the design review table, the corner crossings and their results, the layout pictures |
| sweeps | the corner crossings' configuration and the script that collects them |
| notes | design failures, each with its cause and fix |
