* the logic and the benches' sequencer in one d_cosim model, with the kit cells that drive its outputs
* and load its inputs; RANGE leaves through a buffer to the analog blocks

.subckt lintock_sequenced_logic clk en dec plan2 plan1 plan0 rstb hold cmp up dn lock range done vdd vss
ainput [clk en dec plan2 plan1 plan0] [clk_d en_d dec_d plan2_d plan1_d plan0_d] to_logic
.model to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
* 300 ps stands for the clock-to-output delay of a dfrtp_1
alogic [clk_d en_d dec_d plan2_d plan1_d plan0_d] [rstb_d hold_d cmp_d up_d dn_d lock_d range_d done_d] logic
.model logic d_cosim simulation="$ROOT/build/bench/lintock_bench_cosim.so" delay=300p
aoutput [rstb_d hold_d cmp_d up_d dn_d lock_d range_d] [rstb_q hold_q cmp_q up_q dn_q lock range_q] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p
* done rises with the start of RSTB that closes the last interval, so it rises slowly to let RSTB
* cross first
adone [done_d] [done] done_out
.model done_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
xdrive_rstb rstb_q vss vss vdd vdd rstb sky130_fd_sc_hd__buf_2
xdrive_hold hold_q vss vss vdd vdd hold sky130_fd_sc_hd__buf_2
xdrive_cmp cmp_q vss vss vdd vdd cmp sky130_fd_sc_hd__buf_2
xdrive_up up_q vss vss vdd vdd up sky130_fd_sc_hd__buf_2
xdrive_dn dn_q vss vss vdd vdd dn sky130_fd_sc_hd__buf_2
xdrive_range range_q vss vss vdd vdd range sky130_fd_sc_hd__buf_2
xdecload dec vss vss vdd vdd decload sky130_fd_sc_hd__buf_1
xclockload clk vss lintock_clock_load
.ends
