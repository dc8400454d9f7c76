LucidEcho le_slew: leakage with SLEW low, from VDD and from VDDS
* Three copies, each on its own VDD and VDDS sources: asleep with VDDS at the 200 and at the 50 Ohm level of ff_hot (0.514, 0.744 V), and awake in the 50 Ohm setting (WIDE_B low) with SLEW low. G at 0.60 V (ff_hot's held level). Currents averaged over the last 1 us of a 3 us transient, in nA.
.param g_level=0.60

vground vss 0 0
vg g 0 {g_level}
vslew slew 0 0
vslew_b slew_b 0 {vdd}
vwide_off wide_off 0 {vdd}
vwide_on wide_on 0 0

vdd_a vdd_a 0 {vdd}
vdds_a vdds_a 0 0.514
xa vdd_a vss vdds_a vdds_a slew slew_b g wide_off le_slew
vdd_b vdd_b 0 {vdd}
vdds_b vdds_b 0 0.744
xb vdd_b vss vdds_b vdds_b slew slew_b g wide_off le_slew
vdd_c vdd_c 0 {vdd}
vdds_c vdds_c 0 0.744
xc vdd_c vss vdds_c vdds_c slew slew_b g wide_on le_slew

.control
tran 10n 3u 0 9.9n
meas tran ia avg i(vdd_a) from=2u to=3u
meas tran isa avg i(vdds_a) from=2u to=3u
meas tran ib avg i(vdd_b) from=2u to=3u
meas tran isb avg i(vdds_b) from=2u to=3u
meas tran ic avg i(vdd_c) from=2u to=3u
meas tran isc avg i(vdds_c) from=2u to=3u
* a source's current is negative when it supplies the circuit
let vdd_sleep_200_na = -1e9*ia
let vdds_sleep_200_na = -1e9*isa
let vdd_sleep_50_na = -1e9*ib
let vdds_sleep_50_na = -1e9*isb
let vdd_awake_50_na = -1e9*ic
let vdds_awake_50_na = -1e9*isc
print vdd_sleep_200_na vdds_sleep_200_na vdd_sleep_50_na vdds_sleep_50_na vdd_awake_50_na vdds_awake_50_na
.endc
.end
