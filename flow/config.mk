# OpenROAD flow of the rotation sequencer on sky130hd

project_dir := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = mixer_sequencer
export PLATFORM    = sky130hd

# The flow places the netlist that scripts/synth_sequencer.ys writes instead of
# synthesising the RTL again, so the layout holds the same cells that the
# transistor-level benches simulate.
export SYNTH_NETLIST_FILES = $(project_dir)/build/mixer_sequencer.v
export SDC_FILE = $(project_dir)/flow/constraints.sdc

# SDC_FILE is unset after floorplanning, so the later hooks read this one
export SEQUENCER_SDC = $(SDC_FILE)

# Corners
liberty_dir = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ss_n40C_1v60.lib
# At 1.95 V the cold library is the faster one, so it sets the earliest clock-to-output and hold
export FAST_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5 5 45 45

# The ring registers drive their ports directly, as in the netlist that the
# transistor-level benches simulate. Port buffers made the integrate lines
# 0.18 ns later at the slow corner, more than the latest arrival at the
# latches can take (1.04 of 1.2 ns at ss_cold in tones).
export DONT_BUFFER_PORTS = 1

# Repair
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05

# The stock repair after the tree is replaced by flow/post_cts.tcl, which reads
# the SDC again with the clocks propagated
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(project_dir)/flow/post_cts.tcl

# Legalisation hooks
export PRE_DETAIL_PLACE_TCL  = $(project_dir)/flow/padding.tcl
export PRE_CTS_TCL           = $(project_dir)/flow/pre_cts.tcl
export PRE_GLOBAL_ROUTE_TCL  = $(project_dir)/flow/padding.tcl
