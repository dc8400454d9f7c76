# Stability bench: a dead loop passed

**Seen.** The margin started at 360 degrees and only a 0 dB crossing lowered it, so a loop
with no crossing (the railed replica loop of the split-header note, or an OTA without tail
current) printed 360 and passed the 45 degree rows. The replica loop's DC gain, 9.5 dB at
ff_hot, was printed nowhere.

**Fix.** A loop with no crossing, positive feedback at low frequency, or gain under its
floor prints -180. The replica loop's floor is 30 dB at 10 Hz, a row of its own
(loop_gain). The stage loop is matched, so its gain in band is only a few dB (about -0.5 to
+0.2 dB at 5 MHz): its floor is taken at 5 MHz as the gain at which Zin would reach the S11
limit with RL' of the noise budget, -6.9 and -6.7 dB. A first floor at 10 Hz (gm RL', 26.5
dB) failed a healthy stage: at 10 Hz the VDDS bypass no longer grounds MP's source, so only
MN's gm acts (21.8 dB at tt). The planted fault ota_tail_off shows the bench failing a
dead loop.
