export DESIGN_NAME = sar
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(dir $(abspath $(DESIGN_CONFIG)))
export VERILOG_FILES = $(FLOW_DIR)../rtl/sar.sv
export SDC_FILE      = $(FLOW_DIR)sar.sdc

# both corners repaired and timed
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# The power ring needs a core of about 100 um, 20 um inside the die.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.5

# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Clock tree behind the search's gate only: with the default, eight buffers on the clock that runs
# after done drew about 3.6 uW at typ.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
                  -distance_between_buffers $(CTS_BUF_DISTANCE) \
                  -sink_clustering_size $(CTS_CLUSTER_SIZE) -clk_nets clk_search

# Decap cells break the kit's rule M1.b, so fill with fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
