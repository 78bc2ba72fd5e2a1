# ==============================================================================
# config.mk  --  ORFS settings of papwin_logic on ihp-sg13g2
# ==============================================================================

PAPWIN_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PAPWIN_ROOT := $(patsubst %/,%,$(dir $(PAPWIN_FLOW)))

export DESIGN_NAME        = papwin_logic
export DESIGN_NICKNAME    = papwin_logic
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(PAPWIN_ROOT)/rtl/papwin_ctrl.sv \
                            $(PAPWIN_ROOT)/rtl/papwin_sinc2.sv \
                            $(PAPWIN_ROOT)/rtl/papwin_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PAPWIN_FLOW)/constraint.sdc
export PAPWIN_SDC         = $(PAPWIN_FLOW)/constraint.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The stock flow repairs one corner unless both are named. typ is carried
# for the power report only, at the datasheet's 1.2 V and 25 C.
export CORNERS            = slow fast typ
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.60

# The platform's tracks miss the cells' grid.
export MAKE_TRACKS        = $(PAPWIN_FLOW)/make_tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# The Liberty fanout limit of 8 binds the tree too, root included. With 100 um
# between buffers the root of this small die drove 16 leaf buffers.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 50

# Left to itself the tree builder takes its largest buffer for every clock
# buffer. Offered buf_4, it built the 8 MHz tree of buf_4 alone (2.8 uW at
# typ), where buf_2 meets timing with 1.9 uW.
export CTS_BUF_LIST           = sg13g2_buf_1 sg13g2_buf_2

# Timing is repaired in post_cts.tcl, where the SDC is read again with the
# tree built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PAPWIN_FLOW)/post_cts.tcl

# ------------------------------------------------------------------------------
# Routing and finish
# ------------------------------------------------------------------------------
export FASTROUTE_TCL          = $(PAPWIN_FLOW)/fastroute.tcl

# Decap cells placed after detailed routing break the rules, so fill only.
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL  = $(PAPWIN_FLOW)/corners.tcl
