# Sequencer constraints, shared by the flow and the routed timing check

current_design sequencer

# Clock
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Asynchronous inputs
# rst_n, start and rxd have no clock of their own. Each reaches only the first
# stage of its synchroniser (rst_n the clear pins of the reset synchroniser), so
# these paths get a 5 ns bound from the pin instead of a clocked check, and no
# hold check. The bound keeps the rising- and falling-edge rxd samplers within
# a small fraction of the 50 ns half period of each other. The input delay of 0
# only anchors the bound at the pin.
set async_inputs [get_ports {rst_n start rxd}]
set_input_delay 0 -clock clk $async_inputs
set_max_delay 5 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Outputs
# test_en and test_data drive the injector and the rest go to the readout. We
# give the outside 20% of the period.
set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
