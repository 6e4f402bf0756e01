current_design lintock_ctrl

# ring top frequency 339.3 MHz (2.95 ns) at ff and -40 C, VCTRL = VDD, trim code 31
create_clock -name clk -period 2.9 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# EN clears every register at once and its release passes a two-stage synchroniser; RANGE passes a
# two-stage synchroniser too
set_false_path -from [get_ports {en range}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {en range dec}]
set_input_delay 0.6 -clock clk [get_ports dec]
set_output_delay 0.6 -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# UP and DN in lock end on the falling edge. Every output is given one period from the edge that
# launches it, so the falling-edge path to UP and DN is checked against the next falling edge and the
# rising-edge path against the next rising edge; the half-cycle path into the falling-edge flop stays
# timed.
set_output_delay 0.6 -clock clk -clock_fall -add_delay [get_ports {up dn}]
set_false_path -rise_from [get_clocks clk] -fall_to [get_clocks clk] -through [get_ports {up dn}]
set_false_path -fall_from [get_clocks clk] -rise_to [get_clocks clk] -through [get_ports {up dn}]
