# The flow's routed le_ctrl read back as a netlist of the kit's cells, for rtl/gates_to_spice.py
yosys -import
read_liberty -lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_verilog build/flow/results/ihp-sg13g2/le_ctrl/base/6_final.v
hierarchy -check -top le_ctrl
check -assert
stat
write_json build/rtl/le_ctrl_routed.json
