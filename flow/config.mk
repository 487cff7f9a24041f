export DESIGN_NAME     = fs_seq
export DESIGN_NICKNAME = fs_seq
export PLATFORM        = sky130hd

# SIXTEEN-FUSE BUILD
# PAIRS=1 sets the top parameter and runs under its own nickname, so that the two builds never
# share a folder.
PAIRS ?= 0
ifeq ($(PAIRS),1)
export DESIGN_NICKNAME    = fs_seq_pairs
export VERILOG_TOP_PARAMS = PAIRS 1
else ifneq ($(PAIRS),0)
$(error PAIRS is $(PAIRS), not 0 or 1)
endif

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/fs_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DESIGN_DIR)/fs_seq.sdc

# In picoseconds: the flow would otherwise hand the SDC's 10.0 (ns) to ABC as 10 ps.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# CORNERS
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# PORT BUDGETS ON THE TREE
# The stock repair after clock tree synthesis would still see the ideal-clock port budgets, so it
# is skipped and the hook reads the SDC again first. The flow drops SDC_FILE from the environment
# after synthesis, so the hook gets the path under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl
export SEQ_SDC_FILE           = $(SDC_FILE)

# FLOORPLAN
export CORE_UTILIZATION = 30

# REPORTS
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl
