export DESIGN_NAME = beatank_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQ_VERILOG_FILES)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQ_SLOW_LIB)
export FAST_LIB_FILES = $(SEQ_FAST_LIB)

# The platform's GDS of these two cells breaks licon.8a in the kit's Magic
# deck, where the kit's own GDS of them is clean.
export DONT_USE_CELLS = sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__a2111oi_0

# buffer_ports otherwise picks a delay cell for every port
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# synthesis
export SYNTH_ARGS = -noabc

# floorplan, about 43 % of the core after the clock tree
export DIE_AREA = 0 0 160 160
export CORE_AREA = 10 10 150 150
export PLACE_DENSITY = 0.55

# repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

export OR_SEED = 1
