# gc_ctrl on the stock flow, sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = gc_ctrl
export DESIGN_NICKNAME = gc_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/gc_ctrl.sv)
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# Timing corners
# The stock flow repairs one corner unless it is given both. The kit has no
# sky130_fd_sc_hd view at 1.62 or 1.98 V, so the nearest outside the range are
# used: ss at 1.60 V and -40 C, which is slower than ss at 1.60 V and 100 C
# (cold is slower at this supply), and ff at 1.95 V and -40 C, the highest
# supply the kit has, where the registers are fastest.
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and repair
# The margin keeps the met3 pins at the left and right edges clear of the via
# stacks of a met4 stripe that lands at the edge of the core.
export CORE_UTILIZATION  = 40
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.60
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# Clock tree
# The stock tree used clkbuf_16 at the root and at each of its 8 leaves, and
# balanced them with dummy loads, for 79 registers. That was half of the
# refresh burst's energy, so the tree is built of clkbuf_2 and clkbuf_4 with
# no dummy load. CTS_ARGS replaces the flow's own arguments, which it repeats.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4} \
  -root_buf sky130_fd_sc_hd__clkbuf_4 -dont_use_dummy_load
