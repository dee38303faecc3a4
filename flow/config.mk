# calmspike sequencer on sky130hd

# design
export DESIGN_NAME = tfs_sequencer
export PLATFORM = sky130hd
export VERILOG_FILES = $(DESIGN_DIR)/../logic/tfs_sequencer.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Give ABC the period in picoseconds. The flow passes the SDC's 100 ns on as
# 100 ps, and ABC then maps for a speed that the block never needs.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# slow and fast corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# hold repair margin
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.55

# detailed routing seed
export OR_SEED = 1
