# LucidEcho receive LNA

LucidEcho is the receive low-noise amplifier of a handheld ultrasound probe ASIC, on IHP SG13G2
at 1.2 V. One piezo element of the probe's array, of 50 Ohm or 200 Ohm, reaches the amplifier's
input pin through an off-chip coupling capacitor, and the amplifier drives the next stage of the
receive channel. It is built for 20 dB of voltage gain from its input pin over 1 to 20 MHz with
a noise figure near 3 dB from 200 Ohm, and it needs no inductor. Between transmit bursts it
sleeps, and it must be back at full gain within 2 us of the enable edge.

```
 piezo element      100 nF                                          next stage
 50 or 200 Ohm --------||-------- IN [ LucidEcho ] OUT ----------- 2 pF || 5 kOhm to Vq
                                        |       |
                                      VDDS     VDD 1.14 to 1.32 V
                                        |
                                      100 nF to VSS
```

The input stage is a current-reuse inverter: its NMOS and PMOS share one current, so their
transconductances add for the noise at no extra current. A resistive shunt-feedback bank matches
the input to the element, with 2.2 kOhm for 200 Ohm and 550 Ohm for 50 Ohm, each selected by an
NMOS switch. Matched, the gain from the pin is RF/Rs - 1 = 10 (20 dB) in both settings. The
stage's current comes through a header whose gate is driven by a replica loop: a 1/8 copy of the
stage is compared with a reference from a constant-gm bias, so the stage's gm holds over process
and temperature without trim. In sleep the loop's gate voltage is held on a capacitor, so the
wake needs no new settling of the bias.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| IN | analog input | rests at Vq | Amplifier input. It is AC-coupled to the element through 100 nF off chip, and its input resistance matches the selected setting. |
| OUT | analog output | rests at Vq | Amplifier output, into 2 pF in parallel with 5 kOhm whose far end is at Vq. |
| VDD | supply | 1.14 to 1.32 V | Supply of every block. |
| VSS | ground | 0 V | Ground of every block and of the VDDS bypass. |
| VDDS | bypass | set by the bias loop | Virtual supply of the input inverter. It needs 100 nF to VSS off chip and must carry no other load. It is cut off in sleep and keeps its voltage on the bypass. |
| EN | digital input | VDD logic | 1 is awake, 0 is asleep. It acts on the power path without CLK. |
| SEL | digital input | VDD logic | 0 selects the 200 Ohm setting, 1 the 50 Ohm setting. Awake, a change is applied on CLK; in sleep and reset, at once. |
| CLK | digital input | VDD logic, 10 to 50 MHz | The probe's clock, for the reconnect timer and setting changes. It may be stopped. |
| RST_N | digital input | VDD logic | Asynchronous reset, active low. In reset the amplifier sleeps, and the next wake is cold. |
| READY | digital output | VDD logic | High once the amplifier is awake with its hold switch reconnected and the selected setting applied. |

{{levels}}

## Application

The element is connected to IN through a 100 nF capacitor, which sets the low corner of the
band well below 1 MHz. VDDS is bypassed with 100 nF to VSS, placed close to the pin: the
inverter's PMOS draws its current from there through a series switch, so the bypass must be a
short circuit from 1 MHz up (every bench models it with 20 mOhm and 1 nH in series). The next
stage presents 2 pF in parallel with 5 kOhm, and the 5 kOhm must be returned to the quiescent
level Vq, for example through a capacitor or to a node held at Vq, so that no DC current is
drawn from OUT. Every bench puts the kit's 2 kV ESD diode pair on IN, as the pad will, so its
capacitance is in the figures.

{{ground_return}}

## Operating conditions

| Quantity | Range |
|---|---|
| Supply VDD | 1.14 to 1.32 V |
| Temperature | 0 to 85 C |
| Source | 50 Ohm or 200 Ohm, through 100 nF |
| Load | 2 pF in parallel with 5 kOhm returned to Vq |
| Band | 1 to 20 MHz |
| CLK | 10 to 50 MHz, or stopped |

Every figure below is untrimmed and was simulated at these corners of the specification:

{{corners}}

## Performance

{{netlists}}

The whole-circuit transients (wake, power, start) run the controller's RTL through d_cosim, and
the sleep bench runs its gate netlist on the kit's cells. Figures of the model bench are marked
"model".

A limit is the specification's. "-" stands at a corner where the row is not bound and was not
run, "not run" where the row is bound but the run did not reach that corner, and "no value"
where its bench ran and gave none. Gain and noise figure are read at 5 MHz, flatness and S11
over 1 to 20 MHz, and the noise figure takes the source at 290 K.

### Rows of the specification

{{rows_specification}}

### The project's own rows

The project adds rows of its own. They hold the states that the specification's rows rest on
(the quiescent level, the held gate, VDDS over a sleep, the replica loop's gain) and the model's
own gain.

{{rows_project}}

### Stretch rows

Stretch rows are printed and gate nothing.

{{rows_stretch}}

### Mismatch

The mismatch run draws fixed seeds at the typical corner; every figure that the benches printed
in it is listed here with its spread.

{{mismatch}}

## Curves

{{curves}}

{{nf_low}}

## Sleep, wake and the controller

When EN falls, the hold switch S1 opens first and the gate of the main header keeps its voltage
on C_H. A delay cell later the power path opens: the header, the VDDS pin and the footers are
cut, and the bias and the OTA power down. The selected feedback switch stays on, so IN and OUT
rest at Vq, held by the coupling capacitor and the load's return. When EN rises, the power path
closes after the same short delay, and the stage runs on the held gate and VDDS, so the gain
returns without the bias loop settling again.

The replica's header hangs on the OTA's output, not on the held gate, so the replica loop runs
again as soon as the bias and the OTA are up, with S1 still open. S1 recloses later, when the
reconnect timer runs out or the bias reports that it has started, whichever comes first, and by
then the OTA's output sits at the level that G held. With CLK stopped or slow, S1 recloses on the
bias alone. The warm wakes run with CLK at 50 MHz and with CLK stopped; 10, 20 and 40 MHz are a
recorded sweep (`make wake-cases`).

In sleep and in reset the bank and MSEL follow SEL at once, with CLK running or stopped: the
stage draws nothing then, so no overlap is needed. A wake after a reset is cold: S1 closes at
once, since G holds no level. A wake into a setting other than the one the amplifier went to
sleep in recloses S1 after the normal delay, onto the replica loop's own level. That wake is
slow, and it misses the 2 us of the wake rows: VDDS sits 180 to 235 mV apart in the two
settings and the quiescent level of IN 83 to 107 mV apart, and the off-chip 100 nF on each must
recharge, the coupling capacitor only through the matched source (tens of microseconds). The
wake bench runs it both ways, and the open items give the figures. For a fast wake, change SEL
while awake, well before the next sleep: the change is made before it is broken (both
feedback switches on for a few CLK cycles) and VDDS and IN settle again over tens of
microseconds, bound by no row.

SEL must be stable from 10 ns before EN rises until 10 ns after it. A change inside that window
may start either a cold wake or a warm one; the bank settles at the new setting either way.

{{timing}}

{{flow}}

## Other figures of the run

These figures are printed by the benches for information and are held to no limit.

{{information}}

## Model

The model's output 1 dB compression point at 5 MHz equals the transistors' by construction: at
each corner its swing limits are scaled until its 1 dB point matches theirs, so the stretch row
on the model restates the transistors' figure and is no independent prediction. On a 10 MHz
tone, which the fit does not see, the model's 1 dB point is compared with the transistors' in
the table below, as are its noise figure from a 100 Ohm source and its gain at 100 kHz.

{{model}}

## Drawn core and schematics

{{layout}}

{{schematics}}

## Open items

{{open_items}}

{{generated}}
