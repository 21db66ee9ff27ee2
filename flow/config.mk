# Logic of the fabric clock generator on the ASAP7 stock flow
export PLATFORM       = asap7
export DESIGN_NAME    = pll_logic
export DESIGN_NICKNAME = fabric_pll_logic

export VERILOG_FILES  = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE       = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Synthesis maps against the slow corner; placement, the tree and routing repair both
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# ABC maps against the faster clock, because the flow takes the first clock's period, and at 3.2 ns ABC trades
# the modulator's prefix adder for a ripple chain that misses div_clk at the slow corner.
export ABC_CLOCK_PERIOD_IN_PS = 1600

export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN    = 1
export PLACE_DENSITY  = 0.55

# LVT cells beside RVT, for the modulator's one-cycle loop at the slow corner
export ASAP7_USE_VT   = RVT LVT

# Hold repair aims 20 ps past zero so that the 5% derate at the fast corner leaves room
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 0
export SKIP_LAST_GASP = 1
