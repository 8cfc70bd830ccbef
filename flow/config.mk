PROJECT := $(abspath $(dir $(DESIGN_CONFIG))..)
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = nempipe_cal
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT)/rtl/nempipe_cal.sv
export SDC_FILE = $(PROJECT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CLOCK GATES
# The platform maps OPENROAD_CLKGATE to sky130_fd_sc_hd__dlclkp_1 only under this macro, and to a
# plain wire without it.
export VERILOG_DEFINES = -DOPENROAD_CLKGATE

# SYNTHESIS
# The clock is 100 ns, so ABC maps for area. The smaller cells switch less capacitance.
export ABC_AREA = 1

export CORE_UTILIZATION = 40

# THREADS
# The environment may set fewer, as on a machine that is shared.
export NUM_CORES ?= 4

# CELL PADDING
# One free site on each side of every cell. Abutting rows of cells made the router's pin access
# take about 7 minutes a pass on two threads, and it runs three times. Isolated cells take 1.7.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# GLOBAL ROUTING
export FASTROUTE_TCL = $(PROJECT)/flow/fastroute.tcl

# CLOCK TREE
# Most registers sit behind clock gates. The tree builder's dummy loads and the delay buffers that
# balance the gated branches against the ungated ones drew about 55 uW at 10 MHz, and hold is
# repaired after the tree anyway, so both are left out. At 10 MHz clkbuf_2 and clkbuf_4 meet the
# tree's slews and draw less than the larger buffers.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load -no_insertion_delay \
  -root_buf sky130_fd_sc_hd__clkbuf_4 -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4}

# BOTH CORNERS
# The stock flow repairs the typical corner alone. Slow and fast Liberty are given so that
# setup is repaired at the slow corner and hold at the fast one.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# TIMING REPAIR AFTER THE TREE
# The SDC counts port delays from the tree's mean arrival, so it is read again once the tree is
# built and timing is repaired after that. SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT)/flow/post_cts.tcl
export CAL_SDC = $(SDC_FILE)
