# Logic of the fabric clock generator on the ASAP7 stock flow
export PLATFORM       = asap7
export DESIGN_NAME    = pll_logic
export DESIGN_NICKNAME = fabric_pll_logic

export VERILOG_FILES  = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE       = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Synthesis maps against the slow corner, and placement, the tree and routing repair at both
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# ABC maps against div_clk, the faster clock. The flow would take the first clock's period, 3.2 ns.
export ABC_CLOCK_PERIOD_IN_PS = 1600

export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN    = 1
export PLACE_DENSITY  = 0.55

# One empty site each side of every cell in detailed placement, so that pin access works on single cells. On
# rows of abutting cells it took about 2.5 minutes at each of its two calls, against 0.4 padded.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Signals route on M2 to M5 and the clock on M4 and M5. M6 and M7 carried about 15 um of wire, but their 64 nm
# tracks sat in the detailed router's grid in every pass.
export MAX_ROUTING_LAYER = M5

# LVT cells beside RVT. With RVT alone the modulator's loop missed div_clk by 192 ps at the slow corner.
export ASAP7_USE_VT   = RVT LVT

# Hold repair aims 20 ps past zero, for the gap between the flow's estimated parasitics and the extracted ones
export HOLD_SLACK_MARGIN = 20
# Setup repair aims 40 ps past zero, because the global router's estimate of the modulator's loop on div_clk
# came within 4 ps of zero either side from one change of the RTL to the next
export SETUP_SLACK_MARGIN = 40
export SKIP_LAST_GASP = 1
