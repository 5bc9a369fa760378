# ==============================================================================
# config.mk  stock OpenROAD flow settings of the logic
# ==============================================================================
ROOT        := $(abspath $(dir $(DESIGN_CONFIG))..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = kisfad_logic
export DESIGN_NICKNAME    = kisfad_logic
export PLATFORM           = sky130hd

# every RTL file but models and benches
export VERILOG_FILES      = $(foreach file,$(wildcard $(ROOT)/rtl/kisfad_*.sv),\
                              $(if $(findstring _model,$(notdir $(file)))$(findstring _tb,$(notdir $(file))),,$(file)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ROOT)/flow/kisfad_logic.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The nearest libraries outside the specification's 1.7 to 1.9 V and -20 to
# 85 C: ss at 1.60 V and ff at 1.95 V, both at -40 C, which gave the smaller
# setup and hold slack of each pair against 100 C.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# A met4 stripe that falls on the core edge puts its met3 via pads beside the
# pins at 1 um; 4 um keeps them apart.
export CORE_UTILIZATION   = 45
export CORE_MARGIN        = 4

# ------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------
# No latency balancing: it puts delay buffers ahead of the clock-gate latches,
# which then open late against their own AND. Buffers at the branch points
# keep the root within the fanout limit of the SDC.
export CTS_BUF_LIST       = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8
export CTS_ARGS           = -sink_clustering_enable -repair_clock_nets -no_insertion_delay \
                            -distance_between_buffers 40 -branching_point_buffers_distance 20 \
                            -buf_list "$(CTS_BUF_LIST)"

# Hold is repaired last on global-route parasitics. With a 0.1 ns margin the
# routed ones left the decision register 0.019 ns short at the slow corner.
export HOLD_SLACK_MARGIN  = 0.2
export OR_SEED            = 1

# Slew and capacitance are repaired on estimated parasitics; the routed ones
# left six pins at 1.52 ns against the slow library's 1.5 ns.
export SLEW_MARGIN        = 20
export CAP_MARGIN         = 20

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------
# The flow's own metrics, with both corners loaded, stop OpenSTA in its latch
# reconvergence code (signal 6) at the finish stage. scripts/flow.py times the
# final database one corner at a time instead.
export SKIP_REPORT_METRICS = 1
