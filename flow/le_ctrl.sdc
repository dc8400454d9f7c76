# le_ctrl timing: CLK at its 50 MHz maximum, every other input asynchronous

# the flow reads the period from the first -period
create_clock -name CLK -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# propagated once the tree is built (post-CTS hook, final reading)
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Ports
set inputs [get_ports {rst_n en sel bias_ok}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay -clock CLK -max 2.0 $inputs
set_input_delay -clock CLK -min 0.1 $inputs

# MS50's gate (160/0.13 um, 0.26 pF on at tt), MS200's (40/0.13 um, 0.07 pF)
set_load 0.26 [get_ports s50]
set_load 0.07 [get_ports s200]
# cell inputs in lucidecho and le_bias
set_load 0.02 [get_ports {run track msel ready slew}]
set_output_delay -clock CLK -max 2.0 [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]

# The latches behind EN (wake_cold and changed, open while RUN = EN and RST_N is low) are
# clocked by RUN, which has no relation to CLK. A clock on their enable pins times their data
# against the wake edge.
create_clock -name RUN -period 20.0 [get_pins {wake_cold$_DLATCH_N_/GATE_N changed$_DLATCH_N_/GATE_N}]
# The record of the setting at the sleep's entry takes msel as RUN falls: ENTRY rises then.
create_clock -name ENTRY -period 20.0 -waveform {10.0 20.0} [get_pins entry.record/CLK]

# Asynchronous inputs: EN, SEL, RST_N (flip-flop clears) and BIAS_OK reach every load within
# half a period from the pin, their 2 ns outside delay included, so all the flip-flops that
# take a change take it at the same edge or the next; the synchronisers and the wake state
# cover the rest.
set_max_delay -ignore_clock_latency 10.0 -from $inputs
# no hold or removal relation to CLK
set_false_path -hold -from $inputs

# Into the RUN latches and the record: cold and msel stand still while the latches are open
# (the clock is gated off in sleep, the bank's load waits a delay cell after RUN falls), and
# they must settle within half a period of their last edge before the wake or the sleep.
set_max_delay -ignore_clock_latency 10.0 -from [get_clocks CLK] -to [get_clocks {RUN ENTRY}]
# no hold relation between CLK and RUN or ENTRY
set_false_path -hold -from [get_clocks CLK] -to [get_clocks {RUN ENTRY}]
# Out of the RUN latches: they change only in sleep, with linked held clear by the wake state,
# which reads wake_cold two CLK edges after the wake at the earliest; changed reaches slew
# alone. Through the open latch, the record reaches slew as well.
set_max_delay -ignore_clock_latency 10.0 -from [get_clocks {RUN ENTRY}] -to [get_clocks CLK]
# no hold relation between RUN or ENTRY and CLK
set_false_path -hold -from [get_clocks {RUN ENTRY}] -to [get_clocks CLK]
# From the record into the changed latch, open from the same RUN fall: as for the other
# inputs of the latch, settled within half a period (else the clock relation makes a path
# that borrows time at zero slack).
set_max_delay -ignore_clock_latency 10.0 -from [get_clocks ENTRY] -to [get_clocks RUN]
set_false_path -hold -from [get_clocks ENTRY] -to [get_clocks RUN]

# The sleep gate's loops (held enable, rest, then wake and front or window, back to the latch
# hold) are cut where the timer cuts them (report_disabled_edges): the held enable into rest.
# The arc moves only when the held enable falls, in CLK's low phase, and gate/A's own check
# has shut the gated clock by then: late through rest, front passes one more CLK edge to a
# shut gate.
set_disable_timing -from B -to Y [get_cells gate_awake.rest]
