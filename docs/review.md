# Design review

The plan was reviewed three times: by reading before the first circuits and after them, and
by reading the landed netlists and rerunning CI's own decks. Each finding below is a case that
breaks the plan, what was done about it, and the run that shows it handled. The first two
tables give their figures on the schematics, from CI's `signoff run` on the commit "Wake drift
figures are in mV"; the third, and R5, on the extracted core, from CI's `signoff run` on the
commit "Sleep bench: awake with CLK stopped". "open" means not yet shown.

## First review (R1 to R8)

| id | failing case | severity | fix | run | figure | status |
|---|---|---|---|---|---|---|
| R1 | 50 us sleep: MP keeps conducting from the held VDDS pin, IN, OUT and VDDS drift by 50 to 150 mV | high | MSP between the VDDS pin and MP, MSH kept, copies in the replica | wake, both settings | vdds_drift 0.019 mV or less, in_drift 8 to 44 mV, wake 0.20 us at every corner | met; IN moves once at sleep entry (below) |
| R2 | VREF on the OTA's non-inverting input makes the replica loop positive | high | VMR on the non-inverting input (le_analog) | stab, headroom | pm_loop_deg 86.6 at tt with negative-feedback phase; g_200_v 0.35 V, ratio 8.00 | met at every corner |
| R3 | ss_cold, 50 Ohm: header and stage run out of headroom | high | moderate inversion, long L (lower Vt), header may enter triode | headroom at ss_cold | VDDS 0.90 V, G 0.29 V, ratio 8.00, sat_margin 200 mV | met |
| R4 | NF from 200 Ohm 3.5 to 4.0 dB at ss_hot | high | exact noise budget; the devices' own ro sets RL' (no shunt); large gate area against 1/f noise (notes, stage flicker) | noise at every corner; noise budget test | nf_200 3.14 dB at ss_hot, nf_50 4.27 dB | met; the 3 dB stretch is missed at ss_hot |
| R5 | flatness over 1 dB at ss_hot after extraction | medium | C_out budget, RL' lowered by ro | ac on the extracted stage and bank | flat_200 0.50 dB at ss_hot, 0.59 dB at ss_cold (extracted) | met |
| R5b | R5's flatness reading stopped at 18.88 MHz: the sweep's last point lies just above 20 MHz | medium | meas.flat reads every point and both band ends | ac, CI's run on "meas.flat tests: ..." | flat_200 0.674 dB at ss_cold | fixed |
| R6 | feedback switches far above 5% of RF at ss_cold | high | switches sized at ss_cold with body effect, on the IN side | headroom | ron_200 1.6%, ron_50 2.3% at ss_cold | met |
| R7 | controller draws 4 to 6 uA in sleep at ff_hot; EN needs the clock | high | EN acts on the power path without the clock; clock gated in sleep | sleep at ff_hot; wake with CLK held low | sleep_ua 2.45 uA for the whole IP; wake_noclk 0.20 us at every corner | met; the controller alone draws 2.23 uA against its 0.5 uA budget (notes, controller) |
| R8 | G droops 8 to 25 mV over 50 us at ff_hot; T_TRACK is a cycle count | high | S1 with small devices and 5 pF C_H; S1 recloses on the timer or on BIAS_OK, whichever comes first | wake at every corner | g_droop 1.1 to 8.0 mV (200 Ohm), 12 to 17 mV (50 Ohm); wake 0.20 us at every corner | met; the G figure is a coupling step, not a droop (below) |

S1 is drawn in sg13_lv, not sg13_hv as the plan had it: with 1.2 V gates an sg13_hv pair does not
turn on in the middle of the range at ss_cold (6.8 MOhm at 0.5 V). The lv pair's drift at ff_hot
was 0.07 mV over 50 us in the hold cell's own deck (notes, hold switch).

## Second review

| case | failing case | fix | run | status |
|---|---|---|---|---|
| 1 | CLK stopped: the reconnect timer never counts, S1 never recloses and G drifts | le_bias gives BIAS_OK, at least 1.2 us after EN (1.5 to 2.5 us over the corners in its own deck) from a capacitor charged by the core current; S1 recloses on it without the clock | wake, the sleep with CLK stopped: wake_noclk_us, held by the project's own row wake_noclk (2 us) | fixed |
| 2 | a gain still settling at the end of the record is taken as final | meas.wake takes the final gain from the window before sleep and requires the gain to stay within 0.5 dB to the end of the record, 10 us after the edge, past the S1 reclose; VDDS drift held to 3 mV by the project's own rows vdds_hold_200 and vdds_hold_50 | wake (vdds_drift 0.019 mV or less at every corner); the wake measurement's tests | fixed |

In sleep, G does not droop by leakage: it steps when the header sections open. The drains
of MH and MHW rise to VDD once MSH and MSHW open, and their gate-drain capacitance moves G
by 1.8 mV (200 Ohm) and 17 mV (50 Ohm, with MHW) at tt; the step reverses at the wake, and
the gain is within 0.5 dB 0.2 us after the edge in both settings at every corner. IN moves by
8 to 44 mV at sleep entry from the gate charge of MSP and MFN; the feedback restores it within
the same 0.2 us.

## Third review

| case | failing case | fix | run | figure | status |
|---|---|---|---|---|---|
| 1 | The wake, power and sleep benches started in reset with the 100 nF coupling capacitor and the load's 10 uF return far from Vq: at tt the pin sat at 218 mV and OUT at 306 mV against 249 mV, and the gain before sleep was 18.9 dB against 20.6 dB, so the wake rows compared a mis-biased stage with itself | the load returns to a DC source, and the far ends of the source and the VDDS bypass sit on DC sources that the transient steps, at stops after each wake, so that the capacitors rest at the quiescent level; static copies of le_analog in the wake deck give the levels and the small-signal gain; the sleep bench enters its sleep from the awake state | wake (own rows quiescent_200/50, gain_state_200/50), power, sleep | offset before sleep 0.44 mV at worst; gain before sleep within 0.014 dB of the copy's; power 1.87 mW with the pin 0.001 mV from OUT; sleep 1.46 uA at ff_hot | fixed; the sleep bench runs the 200 Ohm setting only (listed) |
| 2 | every wake figure was 0.200 us, one period of the 5 MHz tone, the lock-in window's own floor | meas.wake holds each tone at its phase before the sleep and fits level and gain on 5 ns knots; tests with a 30 ns recovery and a 60 ns step | wake; the wake measurement's tests | 0.010 to 0.018 us, and 1.40 us for the 50 Ohm setting at ss_hot, where S1's reconnect moves the gain | fixed |
| 3 | with the OTA powered down, OTA_OUT fell to 10 to 47 mV and S1's lv NMOS leaked: G drifted about 12 mV over 50 us at ff_hot; the hold deck ran at tt with OTA_OUT parked where S1 does not leak | in sleep the OTA's output is parked at 0.56 to 0.76 V by an hv switch and diode, where both of S1's devices are off; the hold deck runs the real OTA beside le_hold, at every corner | le_hold_drift deck; wake (own row g_hold, 1 mV) | 0.46 mV at worst (ff_hot), from 1 us after the entry step | fixed |
| 4 | at ff_hot VMR = VREF = 0.185 V put the OTA's lv PMOS pair in triode: replica loop DC gain 9.5 dB | hv PMOS input pair (80 x 10/1 um, weak inversion), whose larger Vgs keeps pair and output side in saturation from ss_cold to ff_hot | stab (own row loop_gain, 30 dB) | 35.1 dB at worst (ss_hot, 200 Ohm); margins 79 to 84 deg | fixed at the corners; 11 dB at ss, 1.14 V, 85 C with bcs passives (crossings, listed) |
| 5 | the stab bench started at 360 degrees, so a loop with no 0 dB crossing passed | no crossing, positive feedback, or gain under the floor (30 dB replica loop at 10 Hz; the stage loop at 5 MHz, where Zin would reach the S11 limit) prints -180 | stab; planted fault ota_tail_off | the fault is caught (faults 2 of 2) | fixed |
| 6 | `make tt` stopped at the sleep bench ('timestep too small' at 0.30 us at tt) | the sleep bench wakes with CLK stopped and shunts each node with 10 GOhm, reading the current at the ground return; `make tt` runs the benches in one `signoff sim` and prints the table | make tt on a clean clone | every bench ran to its end | fixed |
| 7 | MSP 6.9 Ohm at ss_cold against its comment's 3.5 Ohm; le_bias 14.1 uA at ff_hot against 12 uA; the controller 2.23 uA in sleep against 0.5 uA; Vq 0.185 V at ff_hot | MSP's comment gives the measured 6.7 / 4.0 Ohm (3% and 6% of MP's 1/gm), the headroom bench prints it; le_bias left open in its notes; the controller's clock gate is one AND2 on CLK in sleep, no runt pulse with EN falling at 2.5 ns steps across the period in its deck, nor, in scratch runs, at 20 ps steps near the CLK edges | headroom; le_ctrl_sleep deck | controller 0.71 uA at ff_hot (was 2.25 uA; flip-flop leakage, listed); saturation margin printed at every corner (40 mV at ff_hot) | partly fixed |

The drawn core's own checks: `signoff/le_stage.toml` and `signoff/le_fbbank.toml` end SIGNOFF
PASS (DRC, LVS, extraction, and the main-to-replica current ratio and the switch's share of RF).
The layout fault bank_unit_bypassed (one rppd unit of the 200 Ohm branch strapped) is caught by
LVS. Magic extracts one device a finger; the benches simulate that netlist with parallel fingers
merged into multiplied instances, which give the raw extraction's figures to the last digit and
run 15 times faster (notes, extraction).

## Fourth review (D1 to D12, and the fixes' own review)

A reading of the landed netlists, layouts, waveforms, model and controller found cases that no
bench ran. Before any drawing, the two circuit fixes (S1 recloses onto its own level, the
header's range at ss_hot_bcs) were written in `notes/reconnect_and_range.md` and given to a
reviewer with no part in them, who ran scratch decks outside the project (stab with S1 open at
four corners, a wake transient at five corners and both settings, operating points). Its four
findings are F1 to F4. Figures marked "wake runs" come from `signoff sim signoff/lucidecho.toml
wake` at each of the five corners on the design of the commit "Bias: IREF_LOOP units and
BIAS_OK timer on their own mirror legs" (extracted core, with the IREF_LOOP leg since taken out
again), read with the landed meas.wake; the others from CI's run named in the README.

| id | failing case | fix | run | figure | status |
|---|---|---|---|---|---|
| D1 | 50 Ohm, CLK stopped, ss_hot: wake 2.20 us | replica headers on OTA_OUT (pin GR), so the loop runs with S1 open and S1 recloses onto its own level; each setting's wake is the worst of CLK at 50 MHz and stopped | wake runs | wake 0.013 to 0.015 us (200 Ohm), 0.005 to 0.010 us (50 Ohm), every corner, both clock cases | fixed |
| D2 | G steps 15 to 17 mV at every reconnect | as D1; new rows g_reconnect_200/50 (1 mV, the largest move in the 5 us after S1 closes) | CI's run | see the README's table: held at 200 Ohm; over 1 mV at 50 Ohm with CLK at 50 MHz, where the bias core has not settled 1.24 us after EN | open at 50 Ohm (listed) |
| D3 | 50 Ohm driven from 200 Ohm; a 1.25 mV level step reads 0.5 dB | each unit from its own source; tone 5 mV at the pin (1 mV step = 2 % of the output tone); tests of a late level step and a late gain step | wake; meas tests | gain step read at its time; four level-step cases stay listed misses (notes, meas) | partly fixed |
| D4 | ss_hot_bcs, 200 Ohm: G 0.135 V, loop gain 11 dB | MH 24 to 40 fingers (MHR 3 to 5) | stab, headroom at five corners | G 0.242 to 0.602 V; loop gain 34.6 dB at worst (ss_hot_bcs) | fixed |
| D5 | IN and OUT routes neither drawn nor estimated | loads from the drawn cells' pin positions and a stated route in le_analog (24 / 26 fF, 0.2 fF IN to OUT) | every bench | in every figure of CI's run | fixed |
| D6 | merged netlist's mismatch is pessimistic | `make mismatch`: ac over 16 seeds on both netlists | docs/mismatch_results.md | see that page | recorded |
| D7 | replica islands apart, MREF one finger, no tap between MN and the MP well | identical islands, MREF as an MNR unit, p+ strip | le_stage's sign-off | ratio sigma 0.090 / 0.026 at tt (200 / 50 Ohm), 7.86 to 8.24 | fixed |
| D8 | no fault on the drawn stage nor on the Ron rows | stage_hdrrw_strap_short (LVS), ms50_narrow (ron_50 6.18 % at ss_cold, ron_share) | faults | caught | fixed |
| D9 | four controller slips pass the bench | overlap, pulse-width, exact reconnect edge, link, EN glitch, reset and SEL checks; two slips planted | logic | slips give 4, 117, 42 and 2 failures | fixed |
| D10 | sleep bench on Yosys's netlist, 200 Ohm only | routed netlist, both settings in one deck | sleep at ff_hot | 1.84 / 1.87 uA (helper's run), 1.98 uA (lead's run after the bias change) | fixed; stops at tt (listed) |
| D11 | model NF 0.4 dB off away from its fit | RF's own noise, an input noise current, fitted from 200 and 50 Ohm | model | NF from 100 Ohm within 0.03 dB (new row model_nf_100, 0.2 dB) | fixed |
| D12 | a setting changed in sleep: a cold wake no bench ran | `make wake-cases` measures it both ways, CLK at 50 MHz and stopped | docs/wake_cases_results.md | see that page | recorded |
| F1 | G rises 1.0 to 1.8 mV after S1 closes: BIAS_OK's timer stack kicks VP | the stack on a diode leg of its own | wake runs | in D2's figures | fixed |
| F2 | nothing ran the replica loop with S1 open (64 to 77 deg) | the stab bench breaks the loop at GR, with S1 closed and open | stab | 64 to 75 deg with S1 open, the row takes the lower | fixed |
| F3 | OTA_OUT carries about 1 pF; a larger C_C would step G | C_C kept at 0.6 pF | wake runs | in D2's figures | held |
| F4 | cold wake: C_C's charge steps G by up to 35 mV | none yet: with GR the loop closes without S1, so a wake after a setting change could use the normal reconnect delay (a controller change) | wake-cases | see D12 | open |

A design failure found on the way: tripling IREF_LOOP for the three-finger MREF put 5 pF on the
bias core's VP, which then settles over some 3 us after a wake, and with CLK at 50 MHz S1
recloses onto an OTA output 30 mV off (G moved 11.4 mV at ss_hot). A mirror leg of their own
cured it at four corners but broke the operating point at ss_cold and was taken out again
(notes, le_bias); the row g_reconnect_50 is listed.

## Fifth review (E1 to E6, and the VDDS fix's own review)

A reviewer ran the IP as a user drives it and reran CI's own decks with more nodes saved. Before
building, the chosen VDDS fix (a slew assist, `notes/vdds_slew.md`) went to a second reviewer
with no part in it, who ran scratch decks of it outside the project; its findings are V1 to V6.
Figures come from CI's `signoff run` named in the README unless a row names another run.

| id | failing case | fix | run | figure | status |
|---|---|---|---|---|---|
| E1 | `make tt` exits 2 on a clean clone: the sleep bench stops at tt | the bench starts from a supply ramp, not from the gate-level operating point, and runs CLK in the sleep only (the bank follows SEL in reset) | sleep at tt and ff_hot; `make tt` on a clean clone | sleep 0.18 uA at tt (lead's run on the commit "Sleep bench from a supply ramp"), 1.96 uA at ff_hot; `make tt` on a clean clone exits 0 with every row measured, the two listed wake misses named | fixed |
| E2 | CLK stopped, SEL changed in sleep: the bank stays in the old setting after the wake, READY low | the bank and MSEL follow SEL in sleep and reset through set-and-clear flip-flops; a wake into a changed setting recloses S1 after the normal delay; new bench checks; planted slip sleep_sel_clocked | logic, logic_routed; the wake bench's change units print S200, S50 and MSEL | bench failures 0 and on the routed netlist 0; the slip caught (42 failures); the bank in its new setting after every change wake (bank_change 1 at every corner) | fixed |
| E3 | a wake into a changed setting takes 7.6 to over 50 us | a VDDS slew assist, reviewed (V1 to V6), built, then a pin precharge: VDDS can be moved in 0.7 to 1.4 us, but IN's quiescent level differs by 83 to 107 mV between the settings and the 100 nF coupling capacitor can only be recharged through the source, which no pull inside the rails does from 50 to 200 Ohm; the assist was taken out | wake bench, units e and f, every corner | both change wakes still outside 0.5 dB at the record's end, 9 us after EN, at every corner (a lower bound); VDDS 137 to 206 mV off 2 us after EN | open: three recorded attempts (notes, VDDS after a setting change); the wake rows, which fold these units in, are listed |
| E4 | 50 Ohm, ss_hot_bcs: G moves 21.3 mV after S1 recloses; VREF still 15 mV off at 1.23 us | le_bias's PMOS mirror and IREF_LOOP units at 0.75/1.5 um fingers (VP's load 5 pF to 0.7 pF) and IREF_OTA at 12 fingers, so VREF and OTA_OUT settle within 1 us of EN at every corner; `make bias-settle` times them from a transient | le_bias_settle deck; wake | VREF settled 0.19 to 0.57 us and OTA_OUT 0.47 to 0.96 us after EN (the deck); G's move after S1 recloses 0.20 to 0.35 mV at every corner, both settings | fixed |
| E5 | stab's S1-open runs reach their operating point by the transient fallback; one margin printed a setting | G tied to OTA_OUT through 100 MOhm (1 TOhm left G 0.2 V off on junction leakage and gmin), within 0.6 mV at 85 C; the margins with S1 closed and open printed apart | stab at every corner, no fallback in its run.log | margins 88.3 to 90.9 deg with S1 closed, 63.2 to 73.6 deg open; no transient fallback | fixed |
| E6 | pending, README and datasheet gave figures of a changed design | every record written from CI's final run | pending, README, datasheet | in the README's table | fixed |
| V1 | VDDR is no reference at the wake: the OTA parks the replica headers' gate high in sleep, so VDDR collapses at RUN and is valid only 1.5 to 2.3 us later; the assist pulled VDDS the wrong way (265 mV off at ss_hot_bcs) | the assist's own 1/8 copy of the stage on the held G | le_slew's block deck (helper's runs) | VDDS within 5 mV 0.72 to 1.43 us after EN | fixed, then the assist was taken out |
| V2 | an assist window that ends when S1 recloses leaves no margin | slew high until the next sleep, one pull to the crossing | as V1 | as V1 | as V1 |
| V3 | the assist is triggered by the controller's record, not by the error: a reset with SEL changed, or a sleep soon after an awake change, wakes with VDDS off | not changed; stated in the datasheet | - | - | open with E3 |
| V4 | switched pulls ring at 35 to 50 MHz through the bypass's 1 nH, 70 mA at ff_hot | bias-bounded pulls (36 mA at ff_hot), one crossing then off | as V1 | no limit cycle; overshoot up to 12 mV at ff_hot | as V1 |
| V5 | comparator common mode 0.51 to 0.93 V fits no plain pair | folded NMOS pair | as V1 | trip +0.4 to +1.2 mV over the range | as V1 |
| V6 | a latch's kickback onto VDDR | continuous-time comparator on the copy's rail, not VDDR | as V1 | - | as V1 |

The reviewer of the fix judged the switched inverter sections the better choice for the wake
row, since they remove the move; the attempts bore that out, and found the pin's level as a
second reason: with the same current density in both settings, VDDS and the quiescent level
are the same too. Its cost, a third of the 200 Ohm gm at equal density against an NF margin of
0.2 to 0.5 dB, is still to be measured on a redrawn stage.
