# kedge_ctrl through OpenROAD-flow-scripts' stock flow for ihp-sg13g2 (flow/run.sh runs it).
# KEDGE_ROOT is the project's root; run.sh sets it and puts WORK_HOME in the run's folder (the
# sign-off's, under build/), never among the sources.
export DESIGN_NAME     = kedge_ctrl
export DESIGN_NICKNAME = kedge_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(KEDGE_ROOT)/rtl/kedge_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(KEDGE_ROOT)/flow/constraint.sdc

# 22 cells after synthesis, 48 after the clock tree and repair (the sign-off run of commit 585b6d2).
# The platform's power ring (TopMetal1/2, 4.5 um off the core) wants a core of
# 100 um or more, 20 um inside the die.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.60

# Repair at both Liberty corners, not at the typical one alone.
export CORNERS        = slow fast
export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.0

# Liberty's fanout limit of 8 binds the clock tree too: leaves of 8 at most, buffers along the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid (0.48 um in x, 0.42 um in y, Metal1 to Metal5) and a lighter layer
# adjustment than the platform's.
export MAKE_TRACKS   = $(KEDGE_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(KEDGE_ROOT)/flow/fastroute.tcl

# Fill cells only: the decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED   = 1
export NUM_CORES ?= 2
