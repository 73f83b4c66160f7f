export DESIGN_NAME     = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(GIBCTS_FLOW)/../rtl/trim_sar.sv
export SDC_FILE      = $(GIBCTS_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA  = 0 0 160 160
export CORE_AREA = 20 20 140 140

export CORNERS = slow fast
export PLACE_DENSITY = 0.35
export HOLD_SLACK_MARGIN = 0.1
export USE_FILL = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export CTS_CLUSTER_SIZE = 8
