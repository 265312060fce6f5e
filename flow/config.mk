export DESIGN_NAME = hoylen_sar
export PLATFORM = ihp-sg13g2

HOYLEN_FLOW := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# the netlist that the benches simulate, so ORFS skips its own synthesis. VERILOG_FILES is
# still a required variable, so it names the same file.
export SYNTH_NETLIST_FILES = $(HOYLEN_FLOW)/../build/hoylen_sar.v
export VERILOG_FILES = $(SYNTH_NETLIST_FILES)
export SDC_FILE = $(HOYLEN_FLOW)/constraint.sdc

# the kit's liberty in place of the platform's older copies, as in the project's own synthesis
export LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# core on the site and row grid, so that it is not shrunk under 100 um
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20.16 22.68 129.6 128.52
export MAKE_TRACKS = $(HOYLEN_FLOW)/make_tracks.tcl

export HOLD_SLACK_MARGIN = 0.1

# liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export FASTROUTE_TCL = $(HOYLEN_FLOW)/fastroute.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
