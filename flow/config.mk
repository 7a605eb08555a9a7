# pa_sequencer on sky130hd with the stock OpenROAD flow

SEQUENCER_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
SEQUENCER_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = pa_sequencer
export DESIGN_NICKNAME = pa_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/pa_sequencer.sv
export SDC_FILE = $(SEQUENCER_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair and timing corners
# vdd_logic runs from 1.62 to 1.98 V, and the kit's nearest views are 1.60 V
# (ss) and 1.95 V (ff). At 1.60 V the cells are slower cold than at 100 C
# (dfxtp_1 clock to Q 0.61 ns against 0.57 ns), so the slow view is the -40 C one.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQUENCER_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SEQUENCER_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 25
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.5

# Detailed routing seed
export OR_SEED = 1
