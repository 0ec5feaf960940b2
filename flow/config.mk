export DESIGN_NAME     = test_ctrl
export DESIGN_NICKNAME = test_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = rtl/test_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = flow/test_ctrl.sdc

# CORNERS
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# A few cells only: the core is sized so that one VDD and one VSS strap of the
# platform's grid fall inside it on met4 and on met5.
export DIE_AREA  = 0 0 40.48 40.8
export CORE_AREA = 5.52 5.44 34.96 35.36

# RUN
export OR_SEED   = 7
export NUM_CORES = 2
