export DESIGN_NAME = lr_chop_clock
export DESIGN_NICKNAME = lr_chop_clock
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LOGIC_DIR)/lr_chop_clock.sv
export SDC_FILE = $(LOGIC_DIR)/flow/lr_chop_clock.sdc
export SYNTH_HDL_FRONTEND = slang

# the stock grid's rings need about 17 um outside the core (PDN-0351), and its TopMetal1 straps a core of
# about 54 um (PDN-0185)
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80

# both standard-cell corners repaired in one session
export CORNERS = slow fast

# hold repaired to 0.25 ns, since 0.1 ns left 0.078 ns at the fast corner after routing
export HOLD_SLACK_MARGIN = 0.25
export SETUP_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' own grid
export MAKE_TRACKS = $(LOGIC_DIR)/flow/tracks.tcl
export FASTROUTE_TCL = $(LOGIC_DIR)/flow/fastroute.tcl

# decap cells break Metal1 spacing next to fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

export OR_SEED = 7
