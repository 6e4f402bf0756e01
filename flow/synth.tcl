# lintock_ctrl mapped to sky130_fd_sc_hd at the typical corner, for transistor-level benches
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/synth

file mkdir $out
read_slang rtl/lintock_ctrl.sv --top lintock_ctrl
synth -top lintock_ctrl -flatten
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge
stat -liberty $liberty
write_verilog -noattr $out/lintock_ctrl.v
write_json $out/lintock_ctrl.json
