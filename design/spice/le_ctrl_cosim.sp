* le_ctrl: the controller's RTL run by Icarus Verilog inside ngspice (XSPICE d_cosim).
* Build first: iverilog -g2012 -s le_ctrl -o build/rtl/le_ctrl.vvp rtl/le_ctrl.sv
* The including deck provides the kit's standard cells (sg13g2_buf_1).

.subckt le_ctrl CLK RST_N EN SEL BIAS_OK RUN TRACK S200 S50 MSEL READY SLEW VDD VSS

* Inputs: threshold at mid-rail of the nominal 1.2 V, 10 ps. SPICE names ignore case, so the
* digital nets carry a suffix to stay apart from the pins.
.model le_ctrl_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=1e-11 fall_delay=1e-11
Ainputs [CLK RST_N EN SEL BIAS_OK] [clk_logic rst_n_logic en_logic sel_logic bias_ok_logic] le_ctrl_in

* Verilog ports in declaration order: inputs, then outputs. Output delay 100 ps: at 10 ps
* the reset's outputs at time zero land in the past and d_cosim warns.
.model le_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/le_ctrl.vvp"]
+ delay=1e-10
Artl [clk_logic rst_n_logic en_logic sel_logic bias_ok_logic] [run_logic track_logic s200_logic s50_logic msel_logic ready_logic
+ slew_logic] le_ctrl_rtl

* Outputs: ideal 1.2 V levels, 10 ps edges, then the kit's buffer on VDD for real levels
.model le_ctrl_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=1e-11 t_fall=1e-11
Aoutputs [run_logic track_logic s200_logic s50_logic msel_logic ready_logic slew_logic]
+ [run_level track_level s200_level s50_level msel_level ready_level slew_level] le_ctrl_out
Xrun RUN run_level VDD VSS sg13g2_buf_1
Xtrack TRACK track_level VDD VSS sg13g2_buf_1
Xs200 S200 s200_level VDD VSS sg13g2_buf_1
Xs50 S50 s50_level VDD VSS sg13g2_buf_1
Xmsel MSEL msel_level VDD VSS sg13g2_buf_1
Xready READY ready_level VDD VSS sg13g2_buf_1
Xslew SLEW slew_level VDD VSS sg13g2_buf_1

.ends le_ctrl
