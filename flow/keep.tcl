# In sleep only gate_awake.front may see CLK (le_ctrl design failures, "Sleep current of the
# clock gate"): no buffer, resizing or tree buffer on the CLK net, and the sleep gate's cells
# and nets stay as written.

# Supplies first: global_connect skips a dont_touch cell (ODB-0383)
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_dont_touch [get_nets clk]
set_dont_touch [get_nets gate_awake.*]
# rest and hold take RUN, whose fanout repair must stay free to buffer their pins
# (a dont_touch load stops it with RSZ-3006); the figures script checks
# that they keep their cells and nets.
set_dont_touch [get_cells {gate_awake.front gate_awake.wake gate_awake.spacer gate_awake.window gate_awake.gate
  gate_awake.settle}]
# the delay between the record of the setting and the bank's load in sleep (a buffer to the
# flow, which would remove it); its input is not on RUN
set_dont_touch [get_cells entry.hold]
