* the logic in d_cosim, with the kit cells that drive its outputs and load its inputs

.subckt lintock_logic clk en range dec rstb hold cmp up dn lock vdd vss
aclock [clk en range dec] [clk_d en_d range_d dec_d] to_logic
.model to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
* 300 ps stands for the clock-to-output delay of a dfrtp_1
actrl [clk_d en_d range_d dec_d] [rstb_d hold_d cmp_d up_d dn_d lock_d] ctrl
.model ctrl d_cosim simulation="$ROOT/build/cosim/lintock_ctrl_cosim.so" delay=300p
afrom [rstb_d hold_d cmp_d up_d dn_d lock_d] [rstb_q hold_q cmp_q up_q dn_q lock] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p
xdrive_rstb rstb_q vss vss vdd vdd rstb sky130_fd_sc_hd__buf_2
xdrive_hold hold_q vss vss vdd vdd hold sky130_fd_sc_hd__buf_2
xdrive_cmp cmp_q vss vss vdd vdd cmp sky130_fd_sc_hd__buf_2
xdrive_up up_q vss vss vdd vdd up sky130_fd_sc_hd__buf_2
xdrive_dn dn_q vss vss vdd vdd dn sky130_fd_sc_hd__buf_2
xdecload dec vss vss vdd vdd decload sky130_fd_sc_hd__buf_1
xrangeload range vss vss vdd vdd rangeload sky130_fd_sc_hd__buf_1
xclockload clk vss lintock_clock_load
.ends

* the clock pins of the synthesised logic (29 flip-flops, 26 dfrtp_1, 2 dfstp_1 and one dfrtn_1, of
* 1.776 to 1.789 fF each in the kit's typical Liberty) and the 50 fF pin load; capacitors, because
* transistor-level flip-flops as loads cost seven times the CPU of the whole loop without them. The vco
* bench keeps the flip-flops.
.subckt lintock_clock_load clk vss
cpins clk vss 51.8f
cpin clk vss 50f
.ends
