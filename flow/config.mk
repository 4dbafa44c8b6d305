# kw_cal through the stock ORFS flow on ihp-sg13g2 (flow/run.sh runs it in build/flow)
export DESIGN_NAME     = kw_cal
export DESIGN_NICKNAME = kw_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(KW_ROOT)/rtl/kw_cal.sv
export SDC_FILE      = $(KW_ROOT)/flow/kw_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# both timing corners repaired and reported
export CORNERS = slow fast

# 620 cells, 8510 um^2 after synthesis: a 140 um core near 45 % full. The platform's power
# ring needs a core of 100 um or more, 20 um inside the die
export DIE_AREA  = 0 0 180 180
export CORE_AREA = 20 20 160 160
export PLACE_DENSITY = 0.50

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

export OR_SEED = 1

# tracks on the cells' grid and a lighter global-route derating: a third of the routing time
export MAKE_TRACKS   = $(KW_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(KW_ROOT)/flow/fastroute.tcl
