# seq through the stock ORFS flow on sky130hd; flow/run.sh sets FLOW_ROOT to the project

export DESIGN_NAME = seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_ROOT)/rtl/seq.sv
export SDC_FILE = $(FLOW_ROOT)/flow/seq.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, both repaired
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# A fixed die: about 30 cells would get a core narrower than the met4 strap pitch (27 um).
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.3
