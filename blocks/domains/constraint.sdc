# Generic constraints for the domains block: a virtual clock, every port timed against it.
# (The block has no clock pin; paths are port -> cells -> port.)
current_design domains
set period 10.0
create_clock -name vclk -period $period
set_input_delay  0.0 -clock vclk [all_inputs]
set_output_delay 0.0 -clock vclk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]
