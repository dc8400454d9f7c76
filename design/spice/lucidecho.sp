* lucidecho: le_analog with its controller le_ctrl
* The controller's view (RTL through d_cosim, or gates) is included by the bench.

.subckt lucidecho IN OUT VDD VSS VDDS EN SEL CLK RST_N READY
* SLEW_L marks a wake into a changed setting; it drives nothing since the VDDS slew assist was
* taken out (notes, VDDS after a setting change)
xctrl CLK RST_N EN SEL BIAS_OK RUN_L TRACK_L S200 S50 MSEL READY SLEW_L VDD VSS le_ctrl
xcore IN OUT VDD VSS VDDS RUN_L TRACK_L S200 S50 MSEL BIAS_OK lucidecho_core
.ends lucidecho

* le_analog with the drivers of its control bits
.subckt lucidecho_core IN OUT VDD VSS VDDS RUN_L TRACK_L S200 S50 MSEL BIAS_OK
xanalog IN OUT VDD VSS VDDS RUN RUN_B WIDE_B TRACK TRACK_B S200 S50 MSEL BIAS_OK le_analog

* hold switch drive, short path
xtrack_b TRACK_B TRACK_L VDD VSS sg13g2_inv_4
xtrack TRACK TRACK_B VDD VSS sg13g2_inv_4

* power path drive: a delay cell so that S1 opens before the currents are cut
xrun_dly RUN_D RUN_L VDD VSS sg13g2_dlygate4sd3_1
xrun_b RUN_B RUN_D VDD VSS sg13g2_inv_4
xrun RUN RUN_B VDD VSS sg13g2_inv_4

* wide header section: awake in the 50 Ohm setting
xwide_b WIDE_B RUN_D MSEL VDD VSS sg13g2_nand2_2
.ends lucidecho_core
