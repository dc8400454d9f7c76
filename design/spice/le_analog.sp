* le_analog: the five leaves of the LucidEcho amplifier

.subckt le_analog IN OUT VDD VSS VDDS RUN RUN_B WIDE_B TRACK TRACK_B S200 S50 MSEL BIAS_OK
xstage IN OUT VDD VSS VDDS G VMR VREF RUN RUN_B WIDE_B le_stage
xbank IN OUT S200 S50 VSS le_fbbank
xbias VDD VSS RUN RUN_B MSEL IOTA VREF BIAS_OK le_bias
* VMR on the non-inverting input: the PMOS header already inverts
xota VDD VSS VMR VREF OTA_OUT IOTA RUN le_ota
xhold VDD VSS OTA_OUT G TRACK TRACK_B le_hold

* estimated wire loads between the blocks; IN and OUT lie inside the drawn core
cw_g G VSS 20f
cw_vmr VMR VSS 10f
cw_vref VREF VSS 10f
.ends le_analog
