* the logic in d_cosim, with the kit cells that drive its outputs and load its inputs

.subckt lintock_logic clk en dec rstb hold cmp up dn lock vdd vss
aclock [clk en dec] [clk_d en_d dec_d] to_logic
.model to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
* 300 ps stands for the clock-to-output delay of a dfrtp_1
actrl [clk_d en_d dec_d] [rstb_d hold_d cmp_d up_d dn_d lock_d] ctrl
.model ctrl d_cosim simulation="$ROOT/build/cosim/lintock_ctrl_cosim.so" delay=300p
afrom [rstb_d hold_d cmp_d up_d dn_d lock_d] [rstb_q hold_q cmp_q up_q dn_q lock] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p
xdrive_rstb rstb_q vss vss vdd vdd rstb sky130_fd_sc_hd__buf_2
xdrive_hold hold_q vss vss vdd vdd hold sky130_fd_sc_hd__buf_2
xdrive_cmp cmp_q vss vss vdd vdd cmp sky130_fd_sc_hd__buf_2
xdrive_up up_q vss vss vdd vdd up sky130_fd_sc_hd__buf_2
xdrive_dn dn_q vss vss vdd vdd dn sky130_fd_sc_hd__buf_2
xdecload dec vss vss vdd vdd decload sky130_fd_sc_hd__buf_1
xclockpins clk vdd vss lintock_clock_pins
.ends

* the 22 clock pins of the synthesised logic and the 50 fF pin load on CLK
.subckt lintock_clock_pins clk vdd vss
xload0 clk vss vdd vss vss vdd vdd q0 sky130_fd_sc_hd__dfrtp_1
xload1 clk vss vdd vss vss vdd vdd q1 sky130_fd_sc_hd__dfrtp_1
xload2 clk vss vdd vss vss vdd vdd q2 sky130_fd_sc_hd__dfrtp_1
xload3 clk vss vdd vss vss vdd vdd q3 sky130_fd_sc_hd__dfrtp_1
xload4 clk vss vdd vss vss vdd vdd q4 sky130_fd_sc_hd__dfrtp_1
xload5 clk vss vdd vss vss vdd vdd q5 sky130_fd_sc_hd__dfrtp_1
xload6 clk vss vdd vss vss vdd vdd q6 sky130_fd_sc_hd__dfrtp_1
xload7 clk vss vdd vss vss vdd vdd q7 sky130_fd_sc_hd__dfrtp_1
xload8 clk vss vdd vss vss vdd vdd q8 sky130_fd_sc_hd__dfrtp_1
xload9 clk vss vdd vss vss vdd vdd q9 sky130_fd_sc_hd__dfrtp_1
xload10 clk vss vdd vss vss vdd vdd q10 sky130_fd_sc_hd__dfrtp_1
xload11 clk vss vdd vss vss vdd vdd q11 sky130_fd_sc_hd__dfrtp_1
xload12 clk vss vdd vss vss vdd vdd q12 sky130_fd_sc_hd__dfrtp_1
xload13 clk vss vdd vss vss vdd vdd q13 sky130_fd_sc_hd__dfrtp_1
xload14 clk vss vdd vss vss vdd vdd q14 sky130_fd_sc_hd__dfrtp_1
xload15 clk vss vdd vss vss vdd vdd q15 sky130_fd_sc_hd__dfrtp_1
xload16 clk vss vdd vss vss vdd vdd q16 sky130_fd_sc_hd__dfrtp_1
xload17 clk vss vdd vss vss vdd vdd q17 sky130_fd_sc_hd__dfrtp_1
xload18 clk vss vdd vss vss vdd vdd q18 sky130_fd_sc_hd__dfrtp_1
xload19 clk vss vdd vss vss vdd vdd q19 sky130_fd_sc_hd__dfrtp_1
xload20 clk vss vdd vss vss vdd vdd q20 sky130_fd_sc_hd__dfrtp_1
xload21 clk vss vdd vss vss vdd vdd q21 sky130_fd_sc_hd__dfrtp_1
cpin clk vss 50f
.ends
