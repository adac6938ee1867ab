# ==================================================================================================
# config.mk  ORFS configuration of gurmic_ctrl on ihp-sg13g2
# ==================================================================================================
GURMIC_FLOW := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = gurmic_ctrl
export DESIGN_NICKNAME = gurmic_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(GURMIC_FLOW)/../rtl/gurmic_ctrl.sv
export SDC_FILE      = $(GURMIC_FLOW)/constraint.sdc

# SDC_FILE is unset by the time CTS runs, so the post-tree hook reads it under this name.
export GURMIC_SDC    = $(GURMIC_FLOW)/constraint.sdc

# ---- corners -------------------------------------------------------------------------------------
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ---- floorplan -----------------------------------------------------------------------------------
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(GURMIC_FLOW)/make_tracks.tcl
export FASTROUTE_TCL    = $(GURMIC_FLOW)/fastroute.tcl

# Fill cells only: the platform's default list holds decap_4 and decap_8, whose gate leakage
# would go uncounted in the power-down bench because the final netlist drops physical cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# ---- clock tree ----------------------------------------------------------------------------------
# CTS_ARGS replaces every argument of the flow's call. Leaves are held to the Liberty fanout
# limit of 8, and the dummy load, a buffer with an open output, is kept out.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
                  -sink_clustering_size 8 -sink_clustering_max_diameter 50 \
                  -distance_between_buffers 100

# Port budgets count from the built tree, so timing is repaired after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(GURMIC_FLOW)/post_cts.tcl

# ---- reports -------------------------------------------------------------------------------------
export POST_FINAL_REPORT_TCL = $(GURMIC_FLOW)/corner_reports.tcl
