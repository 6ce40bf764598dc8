flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
kit_lib  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME        = pamtri_sequencer
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(flow_dir)/../rtl/pamtri_sequencer.sv
export SYNTH_HDL_FRONTEND = slang

# SDC_FILE is unset after the tree is built, so the post-CTS step finds it here
export SDC_FILE           = $(flow_dir)/pamtri_sequencer.sdc
export PAMTRI_SDC         = $(SDC_FILE)
export ABC_CLOCK_PERIOD_IN_PS = 4000000

# slow and fast corners from the kit, VDDL 1.08 to 1.32 V
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(kit_lib)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(kit_lib)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(SLOW_LIB_FILES)

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(flow_dir)/make_tracks.tcl

# clock tree: Liberty's fanout limit of 8 binds the tree as well
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(flow_dir)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1

# routing
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
