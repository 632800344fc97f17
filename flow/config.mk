# pll_ctrl on sky130hd through the stock flow

export DESIGN_NAME = pll_ctrl
export PLATFORM    = sky130hd

# run.py copies the RTL and the SDC beside this file in the run folder
design_dir := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(design_dir)/rtl/*.sv))
export SDC_FILE      = $(design_dir)/pll_ctrl.sdc

# Without -noabc, the abc pass inside synth turns the adders into slow ripple chains on sky130hd.
export SYNTH_ARGS = -noabc

# Corners for 1.71 to 1.89 V over -40 to 125 C
# The kit has no 1.71 V or 125 C view, so each corner takes the nearest view on its safe side.
# ss at 100 C and 1.60 V is slower than ss at 125 C and 1.71 V on every arc of the library
# (1.06 times at least, 1.24 at the median, by the 1.40 to 1.60 V and 25 to 100 C slopes).
# ff at -40 C and 1.95 V is faster than ff at -40 C and 1.89 V.
kit_lib := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(kit_lib)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(kit_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# The clock gates split the reference's tree into many short ones, which CTS builds from
# the two larger clock buffers alone. Most of the routed controller's power while locked
# is in the ungated part of the tree, so CTS adds no dummy loads and takes larger clusters.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
                  -sink_clustering_size 30 -buf_list "$(CTS_BUF_LIST)"

# floorplan
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.55

# One site of padding each side of every cell in detailed placement. Without it the
# final DRC recheck found an NS Metal on li1 at a dfstp_1's Q pin beside its neighbour,
# which the router's own last pass did not report.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
