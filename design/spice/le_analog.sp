* le_analog: the five leaves of the LucidEcho amplifier

.subckt le_analog IN OUT VDD VSS VDDS RUN RUN_B WIDE_B TRACK TRACK_B S200 S50 MSEL BIAS_OK
* the replica headers (GR) hang on OTA_OUT, the main headers on the held G
xstage IN OUT VDD VSS VDDS G OTA_OUT VMR VREF RUN RUN_B WIDE_B le_stage
xbank IN OUT S200 S50 VSS le_fbbank
xbias VDD VSS RUN RUN_B MSEL IOTA VREF BIAS_OK le_bias
* VMR on the non-inverting input: the PMOS header already inverts
xota VDD VSS VMR VREF OTA_OUT IOTA RUN le_ota
xhold VDD VSS OTA_OUT G TRACK TRACK_B le_hold

* Routes outside the drawn cells, as estimated loads. Each drawn cell's extraction holds only
* its own wires. Stated route: the bank 2 um below the stage, its IN pin under the stage's IN
* strap; IN runs 32 um on Metal3 from the stage down to the bank, OUT 42 um on a Metal3 strap
* 7.8 um to its side, and each goes 100 um more to the pad and to the next stage. 0.18 fF/um
* is the stock flow's Metal3 figure for this kit; IN and OUT couple only over their 32 um
* side by side.
cw_in IN VSS 24f
cw_out OUT VSS 26f
cw_in_out IN OUT 0.2f

* between the undrawn leaves
cw_g G VSS 20f
cw_gr OTA_OUT VSS 10f
cw_vmr VMR VSS 10f
cw_vref VREF VSS 10f
.ends le_analog
