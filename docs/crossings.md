# Corner crossings

The four locked corners pair slow devices with low supply and fast devices with high supply.
The specification's ranges allow the other pairings too, so each block's shortest benches are
run once, outside CI, at the crossings.

## Extracted core: passives against transistors; wake, sleep and power

`make crossings` runs `signoff sim sweeps/crossings.toml BENCH --corner CROSSING --samples 0`
for each pair, two at a time and the sleep bench last, and writes every figure, row verdict
and failed run to the results page it generates beside this one. The configuration is the
sign-off one with eight corners added:

- passives against transistors, benches ac, noise, headroom, stab and start: ss devices with
  rppd, MIM and HBT at bcs (1.14 V; 0 C and 85 C), ff devices with them at wcs (1.32 V; 85 C
  and 0 C);
- supply against temperature with each process's usual passives (ss wcs, ff bcs), benches
  wake, power and sleep: ff at 1.14 V, 85 C; ss at 1.32 V, 0 C and 85 C; ff at 1.32 V, 0 C.

The drawn stage and feedback bank are simulated extracted (capacitance only, fingers merged),
the other leaves as schematics; signoff calls the verdicts "on the schematic" for that reason.
The 32 runs took 44 min: about 10 min a wake run, 7 to 14 min a sleep run, seconds for the rest.
They ran on the commit "Benches start at the quiescent level"; the two sleep runs that gave a
value used the controller's gate netlist rebuilt from a change to it then in progress.

**Missed: the replica loop, 200 Ohm, at ss, 1.14 V, 85 C with bcs passives.** Its DC loop
gain is 11.0 dB against the 30 dB floor (loop_gain), so the stab bench prints -180 deg for its
margin (loop_stability). The headroom bench at the same crossing shows the cause: G sits at
0.135 V, below the 0.15 V of the headroom budget (architecture and budgets, section 3) and at
the foot of the OTA's output range (le_ota notes, "Output swing capped"). Low-sheet rppd
raises the constant-gm reference's current, 37% over ss_hot with wcs passives (start bench,
reference level), and the stage current with it: 0.384 mA in the 200 Ohm setting against
0.285 mA at ss_hot, where G is 0.230 V and the loop has 35.1 dB. MH then needs more gate
drive than the OTA can give. The 50 Ohm setting, on the wide header, keeps G at
0.228 V and 35.4 dB. At ss, 1.14 V, 0 C with bcs passives the same loop has 31.4 dB
(G 0.169 V), 1.4 dB above its floor. The amplifier's own rows hold at both crossings.

**Held, and tightest.** Gain 19.97 to 21.34 dB over the four passive crossings and both
settings; flatness at most 0.54 dB (ff wcs cold, 200 Ohm); S11 at worst -19.2 dB (ss bcs
cold, 200 Ohm); Ron at most 3.13% (ss bcs cold, 50 Ohm). NF 200 reaches 2.99 dB at ff,
1.32 V, 85 C, wcs, 0.01 dB under the stretch row; NF 50 at most 4.08 dB. The least saturation
margin is 29 mV, 200 Ohm at ff, 1.32 V, 85 C, wcs, where Vq is 0.17 V; the schematic run's
least was 35 mV. Stage margins 147 deg or more, bias start 0.36 us or less.

Wake in the 200 Ohm setting and with CLK stopped: 0.015 to 0.018 us at the four supply
crossings. In the 50 Ohm setting it is 0.010 us at ff and 1.40 us at ss, 1.32 V (0 C and
85 C), against 2 us. At ss, 1.32 V, 0 C the gain is within 0.04 dB of its value before the
sleep from 0.01 to 1.09 us after EN, then leaves the 0.5 dB band at single 5 ns knots at 1.10,
1.20 and 1.395 us, by up to 0.85 dB: the S1 reconnect, which undoes a G step of 12 to 14 mV
in the 50 Ohm setting (about 2 mV at 200 Ohm). The figure is the reconnect's time there. G moves
at most 0.47 mV over a sleep (ff, 1.32 V, 0 C), VDDS at most 0.004 mV; quiescent offsets
0.29 mV or less, gain gaps 0.010 dB or less. Active power in the 50 Ohm setting is 1.63 to
2.61 mW, highest at ff, 1.14 V, 85 C (the row binds at tt only).

**Failed runs.** Three gave no value:
- power at ss, 1.32 V, 85 C: "Timestep too small; time = 2.79845e-09 ... trouble with node
  vsupply_ref#branch", in the first 3 ns of the transient;
- sleep at ff, 1.14 V, 85 C ("Timestep too small; time = 1.96359e-06 ... trouble with node
  clk") and at ss, 1.32 V, 0 C (the same at 0.186 us).

The sleep bench gave 0.20 uA at ss, 1.32 V, 85 C and 0.21 uA at ff, 1.32 V, 0 C, but its own
offset figures show the amplifiers were not at rest before the sleep: the pin and OUT differ by
335 mV and 387 mV in the 200 Ohm setting (OUT at 5 mV at ff, 1.32 V, 0 C). These two currents
are recorded, not relied on, until the sleep bench's rework lands.

## Schematic run (earlier)

The short benches at the four supply and temperature crossings, on the schematics, with
`signoff sim signoff/lucidecho.toml BENCH --corner CORNER --at CHANGE --samples 0`. Every row
held. The table gives the worst figure of the two settings.

| crossing | gain (dB) | flatness (dB) | NF 200 / 50 (dB) | S11 (dB) | Ron (% of RF) | sat. margin (mV) | PM stage / loop (deg) | bias start (us) |
|---|---|---|---|---|---|---|---|---|
| ff, 1.14 V, 85 C | 19.96 to 20.17 | 0.31 | 2.94 / 3.96 | -26.5 | 1.43 | 35 | 164.5 / 86.8 | 0.13 |
| ss, 1.32 V, 0 C | 20.78 to 20.85 | 0.52 | 2.49 / 3.44 | -21.5 | 1.13 | 202 | 159.5 / 87.2 | 0.35 |
| ss, 1.32 V, 85 C | 20.35 to 20.45 | 0.43 | 3.04 / 4.20 | -21.2 | 1.15 | 121 | 152.9 / 86.9 | 0.30 |
| ff, 1.32 V, 0 C | 20.73 to 21.19 | 0.35 | 2.25 / 3.16 | -19.3 | 0.95 | 119 | 146.8 / 86.3 | 0.30 |

The smallest saturation margin there is the 200 Ohm setting at ff, 1.14 V, 85 C (35 mV),
where the stage's quiescent level falls to 0.18 V and MN's Vds with it.
