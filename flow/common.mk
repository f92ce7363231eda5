# Gurd logic flow settings
GURD_ROOT := $(abspath $(SIDE_DIR)/../..)

export PLATFORM      = asap7
export VERILOG_FILES = $(sort $(wildcard $(GURD_ROOT)/rtl/*.sv))
export SDC_FILE      = $(SIDE_DIR)/constraint.sdc

# Synthesis by read_slang at the slow corner, timed against the fastest clock
export SYNTH_HDL_FRONTEND     = slang
export CORNER                 = WC
export ABC_CLOCK_PERIOD_IN_PS = 500

# Leave the adders to ABC. The kit's full-adder cells ripple the carry, and the deskew search
# missed hclk by 110 ps through them.
export ADDER_MAP_FILE =

# Use all three threshold flavours, SLVT first so that the flops are fast too. With RVT cells alone
# the host's ck2 logic missed by more than 300 ps.
export ASAP7_USE_VT = SLVT LVT RVT

# Repair and report both corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Repair hold 20 ps past zero, because the final extraction moves slack from the routing estimate
export HOLD_SLACK_MARGIN = 20

# Slack of every clock at both corners, written into the final reports
export POST_FINAL_REPORT_TCL = $(GURD_ROOT)/flow/corner_report.tcl
