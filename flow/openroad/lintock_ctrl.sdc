current_design lintock_ctrl

# ring top frequency 339.3 MHz (2.95 ns) at ff and -40 C, VCTRL = VDD, trim code 31
create_clock -name clk -period 2.9 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# EN clears every register at once and its release passes a two-stage synchroniser
set_false_path -from [get_ports en]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {en dec}]
set_input_delay 0.6 -clock clk [get_ports dec]
set_output_delay 0.6 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
