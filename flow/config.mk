# sar_logic through the stock sky130hd flow

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
CIEL_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = sky130hd

# The library's clock-gate cell in place of the behavioural twin that the simulators read
export VERILOG_FILES = $(CIEL_ROOT)/rtl/clock_gate_sky130hd.sv $(CIEL_ROOT)/rtl/sar_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/sar_logic.sdc

# The flow's pattern cannot read the period from our SDC, so ABC gets it here, in ps. Area mapping is
# enough at 8 MHz.
export ABC_CLOCK_PERIOD_IN_PS = 125000
export ABC_AREA = 1

# Repair at the four libraries that the bench times, with a margin on hold. Each corner takes its library's
# name, so the flow's logs name the libraries too.
export CORNERS = ss_100C_1v60 ss_n40C_1v60 ff_n40C_1v95 ff_100C_1v95
export SS_100C_1V60_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export SS_N40C_1V60_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FF_N40C_1V95_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export FF_100C_1V95_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.8
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# The clock tree is the largest part of the power that the flow can still move. Small buffers without
# dummy loads keep it near the registers' own load, and skew hardly matters at 125 ns.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list {sky130_fd_sc_hd__clkbuf_4} \
  -sink_clustering_size 64 -sink_clustering_max_diameter 300 -dont_use_dummy_load

# The SDC is read again once the tree is built, to propagate the clocks, so timing repair after CTS
# runs in post_cts.tcl. SDC_FILE is unset by then, so the path goes under a name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export CIEL_SDC = $(SDC_FILE)
