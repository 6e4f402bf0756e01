export DESIGN_NAME = lintock_ctrl
export PLATFORM = sky130hd

here := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(here)/../../rtl/lintock_ctrl.sv)
export SDC_FILE = $(here)/lintock_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# synthesis
# the counters stay out of half-adder chains; cells with a set input (clock-to-Q of 1.2 ns to
# 1.7 ns at ss) and cells with three or four p-channel devices in series are kept out, because
# they are the slowest at ss, 1.60 V and -40 C and the mapping sees only the typical view
export ADDER_MAP_FILE :=
export DONT_USE_CELLS += sky130_fd_sc_hd__dfstp_* sky130_fd_sc_hd__dfsbp_* sky130_fd_sc_hd__dfbb* \
    sky130_fd_sc_hd__nor4* sky130_fd_sc_hd__or4* sky130_fd_sc_hd__o41* \
    sky130_fd_sc_hd__nor3* sky130_fd_sc_hd__or3* sky130_fd_sc_hd__o31* sky130_fd_sc_hd__o32* \
    sky130_fd_sc_hd__o311* sky130_fd_sc_hd__a2111*

# timing corners
# of the kit's views nearest the supply limits, ss at -40 C and 1.60 V leaves less setup slack
# on this block than ss at 100 C, and ff at -40 C and 1.95 V less hold slack than ff at 100 C
lib := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(lib)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# floorplan
# the core is kept wider than the 27 um pitch of the met4 and met5 power straps
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65

export OR_SEED = 7
export NUM_CORES = 2
