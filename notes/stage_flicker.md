# Stage noise: flicker noise at 5 MHz with short channels

**Seen.** A first stage with MN at L 0.35 um and MP at L 0.2 um, 1.8 mA in the 50 Ohm
setting, gave NF 4.5 dB at tt and 5.4 dB at ss_hot (ideal RF, scratch deck). The input
noise density still fell between 1 and 20 MHz: 1.53 nV/sqrt(Hz) at 5 MHz against 1.28 above
40 MHz.

**Cause.** The 1/f corner of these small-area devices lies near 5 to 10 MHz, so the devices'
apparent gamma at 5 MHz was about 2.4 instead of the thermal value near 1.

**Fix.** Larger gate area at a lower current density: MN 480/0.5 um and MP 720/0.35 um. The
longer L also lowers the threshold (reverse short-channel effect) and raises ro. NF in the 50
Ohm setting became 3.6 dB at tt and 4.3 dB at ss_hot at 1.33 mA (noise bench, schematic). The
noise budget now reads gamma from the same device lengths.
