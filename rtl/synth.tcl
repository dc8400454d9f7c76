# Synthesis of le_ctrl on the kit's standard cells (typical, 1.2 V, 25 C)
yosys -import
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_liberty -lib $liberty
read_slang -D SYNTHESIS --top le_ctrl rtl/le_ctrl.sv
synth -top le_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
# Constants from tie cells, one of each
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
opt_clean -purge
check -assert -mapped
stat -liberty $liberty

write_json build/rtl/le_ctrl_gates.json
write_verilog -noattr build/rtl/le_ctrl_gates.v
