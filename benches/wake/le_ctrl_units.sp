* le_ctrl_units: six controllers' RTL in one d_cosim instance, for the wake benches
* Build: make build/rtl/le_ctrl_units.vvp; the including deck provides sg13g2_buf_1.

.subckt le_ctrl_units CLK_A RST_N_A EN_A SEL_A BIAS_OK_A RUN_A TRACK_A S200_A S50_A MSEL_A
+ READY_A CLK_B RST_N_B EN_B SEL_B BIAS_OK_B RUN_B TRACK_B S200_B S50_B MSEL_B READY_B
+ CLK_C RST_N_C EN_C SEL_C BIAS_OK_C RUN_C TRACK_C S200_C S50_C MSEL_C READY_C
+ CLK_D RST_N_D EN_D SEL_D BIAS_OK_D RUN_D TRACK_D S200_D S50_D MSEL_D READY_D CLK_E
+ RST_N_E EN_E SEL_E BIAS_OK_E RUN_E TRACK_E S200_E S50_E MSEL_E READY_E CLK_F RST_N_F
+ EN_F SEL_F BIAS_OK_F RUN_F TRACK_F S200_F S50_F MSEL_F READY_F VDD VSS
.model units_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=1e-11 fall_delay=1e-11
Ainputs [CLK_A RST_N_A EN_A SEL_A BIAS_OK_A CLK_B RST_N_B EN_B SEL_B BIAS_OK_B CLK_C RST_N_C
+ EN_C SEL_C BIAS_OK_C CLK_D RST_N_D EN_D SEL_D BIAS_OK_D CLK_E RST_N_E EN_E SEL_E BIAS_OK_E
+ CLK_F RST_N_F EN_F SEL_F BIAS_OK_F] [clk_a_logic rst_n_a_logic en_a_logic sel_a_logic
+ bias_ok_a_logic clk_b_logic rst_n_b_logic en_b_logic sel_b_logic bias_ok_b_logic clk_c_logic
+ rst_n_c_logic en_c_logic sel_c_logic bias_ok_c_logic clk_d_logic rst_n_d_logic en_d_logic
+ sel_d_logic bias_ok_d_logic clk_e_logic rst_n_e_logic en_e_logic sel_e_logic bias_ok_e_logic
+ clk_f_logic rst_n_f_logic en_f_logic sel_f_logic bias_ok_f_logic] units_in
.model units_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/le_ctrl_units.vvp"]
+ delay=1e-10
Artl [clk_a_logic rst_n_a_logic en_a_logic sel_a_logic bias_ok_a_logic clk_b_logic rst_n_b_logic
+ en_b_logic sel_b_logic bias_ok_b_logic clk_c_logic rst_n_c_logic en_c_logic sel_c_logic
+ bias_ok_c_logic clk_d_logic rst_n_d_logic en_d_logic sel_d_logic bias_ok_d_logic clk_e_logic
+ rst_n_e_logic en_e_logic sel_e_logic bias_ok_e_logic clk_f_logic rst_n_f_logic en_f_logic
+ sel_f_logic bias_ok_f_logic] [run_a_logic track_a_logic s200_a_logic s50_a_logic msel_a_logic
+ ready_a_logic run_b_logic track_b_logic s200_b_logic s50_b_logic msel_b_logic
+ ready_b_logic run_c_logic track_c_logic s200_c_logic s50_c_logic msel_c_logic
+ ready_c_logic run_d_logic track_d_logic s200_d_logic s50_d_logic msel_d_logic
+ ready_d_logic run_e_logic track_e_logic s200_e_logic s50_e_logic msel_e_logic
+ ready_e_logic run_f_logic track_f_logic s200_f_logic s50_f_logic msel_f_logic
+ ready_f_logic] units_rtl
.model units_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=1e-11 t_fall=1e-11
Aoutputs [run_a_logic track_a_logic s200_a_logic s50_a_logic msel_a_logic ready_a_logic
+ run_b_logic track_b_logic s200_b_logic s50_b_logic msel_b_logic ready_b_logic
+ run_c_logic track_c_logic s200_c_logic s50_c_logic msel_c_logic ready_c_logic
+ run_d_logic track_d_logic s200_d_logic s50_d_logic msel_d_logic ready_d_logic
+ run_e_logic track_e_logic s200_e_logic s50_e_logic msel_e_logic ready_e_logic
+ run_f_logic track_f_logic s200_f_logic s50_f_logic msel_f_logic ready_f_logic
+] [run_a_level track_a_level s200_a_level s50_a_level msel_a_level ready_a_level
+ run_b_level track_b_level s200_b_level s50_b_level msel_b_level ready_b_level
+ run_c_level track_c_level s200_c_level s50_c_level msel_c_level ready_c_level
+ run_d_level track_d_level s200_d_level s50_d_level msel_d_level ready_d_level
+ run_e_level track_e_level s200_e_level s50_e_level msel_e_level ready_e_level
+ run_f_level track_f_level s200_f_level s50_f_level msel_f_level ready_f_level
+] units_out
Xrun_a RUN_A run_a_level VDD VSS sg13g2_buf_1
Xtrack_a TRACK_A track_a_level VDD VSS sg13g2_buf_1
Xs200_a S200_A s200_a_level VDD VSS sg13g2_buf_1
Xs50_a S50_A s50_a_level VDD VSS sg13g2_buf_1
Xmsel_a MSEL_A msel_a_level VDD VSS sg13g2_buf_1
Xready_a READY_A ready_a_level VDD VSS sg13g2_buf_1
Xrun_b RUN_B run_b_level VDD VSS sg13g2_buf_1
Xtrack_b TRACK_B track_b_level VDD VSS sg13g2_buf_1
Xs200_b S200_B s200_b_level VDD VSS sg13g2_buf_1
Xs50_b S50_B s50_b_level VDD VSS sg13g2_buf_1
Xmsel_b MSEL_B msel_b_level VDD VSS sg13g2_buf_1
Xready_b READY_B ready_b_level VDD VSS sg13g2_buf_1
Xrun_c RUN_C run_c_level VDD VSS sg13g2_buf_1
Xtrack_c TRACK_C track_c_level VDD VSS sg13g2_buf_1
Xs200_c S200_C s200_c_level VDD VSS sg13g2_buf_1
Xs50_c S50_C s50_c_level VDD VSS sg13g2_buf_1
Xmsel_c MSEL_C msel_c_level VDD VSS sg13g2_buf_1
Xready_c READY_C ready_c_level VDD VSS sg13g2_buf_1
Xrun_d RUN_D run_d_level VDD VSS sg13g2_buf_1
Xtrack_d TRACK_D track_d_level VDD VSS sg13g2_buf_1
Xs200_d S200_D s200_d_level VDD VSS sg13g2_buf_1
Xs50_d S50_D s50_d_level VDD VSS sg13g2_buf_1
Xmsel_d MSEL_D msel_d_level VDD VSS sg13g2_buf_1
Xready_d READY_D ready_d_level VDD VSS sg13g2_buf_1
Xrun_e RUN_E run_e_level VDD VSS sg13g2_buf_1
Xtrack_e TRACK_E track_e_level VDD VSS sg13g2_buf_1
Xs200_e S200_E s200_e_level VDD VSS sg13g2_buf_1
Xs50_e S50_E s50_e_level VDD VSS sg13g2_buf_1
Xmsel_e MSEL_E msel_e_level VDD VSS sg13g2_buf_1
Xready_e READY_E ready_e_level VDD VSS sg13g2_buf_1
Xrun_f RUN_F run_f_level VDD VSS sg13g2_buf_1
Xtrack_f TRACK_F track_f_level VDD VSS sg13g2_buf_1
Xs200_f S200_F s200_f_level VDD VSS sg13g2_buf_1
Xs50_f S50_F s50_f_level VDD VSS sg13g2_buf_1
Xmsel_f MSEL_F msel_f_level VDD VSS sg13g2_buf_1
Xready_f READY_F ready_f_level VDD VSS sg13g2_buf_1
.ends le_ctrl_units
