# prescaler45 on the ihp-sg13g2 platform of OpenROAD-flow-scripts
BD33_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
BLOCK_DIR := $(BD33_ROOT)/flow/prescaler45

export DESIGN_NAME = prescaler45
export PLATFORM = ihp-sg13g2

# Take the structural netlist as it is, so that Yosys inserts no tie cell or buffer
export VERILOG_FILES = $(BLOCK_DIR)/prescaler45.v
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/prescaler45.v
export SDC_FILE = $(BLOCK_DIR)/prescaler45.sdc

# Read the site before the cells, and load no kit cell at all
export SC_LEF = $(BD33_ROOT)/lef/bd33_site.lef
export ADDITIONAL_LEFS = $(BD33_ROOT)/lef/bd33.lef
export LIB_FILES = $(BD33_ROOT)/lib/bd33_typ_3p30V_25C.lib
export GDS_FILES = $(wildcard $(BD33_ROOT)/build/gds/bd33_*.gds)

# The platform sets these after this file with a plain =, so they need override. The tie
# and buffer cells are planned bd33 cells that are not built yet, and every step that would
# look them up is turned off below.
override export PLACE_SITE = bd33_site
override export TIEHI_CELL_AND_PORT = bd33_tiehi_1 Y
override export TIELO_CELL_AND_PORT = bd33_tielo_1 Y
override export MIN_BUF_CELL_AND_PORTS = bd33_buf_1 A X
override export ABC_DRIVER_CELL = bd33_buf_4

# Drop the kit cells that the platform appends, because no kit cell is loaded
override export DONT_USE_CELLS =

# Three rows on the bd33 grid: the core's corner lies on a whole site and a whole row
export DIE_AREA = 0 0 48.00 33.60
export CORE_AREA = 4.80 6.72 43.68 26.88
export MAKE_TRACKS = $(BLOCK_DIR)/make_tracks.tcl
export TAPCELL_TCL = $(BLOCK_DIR)/tapcell.tcl
export PDN_TCL = $(BLOCK_DIR)/pdn.tcl
export PLACE_DENSITY = 0.75

# Turn off every step that would insert a cell that bd33 does not have yet. The resizer
# and clock tree steps have no switch, so run.sh carries the placement past them.
export SKIP_REPAIR_TIE_FANOUT = 1
export REMOVE_ABC_BUFFERS = 1
export DONT_BUFFER_PORTS = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export GPL_TIMING_DRIVEN = 0
export RECOVER_POWER = 0

# Fill the rows with bd33 fill cells only
export FILL_CELLS = bd33_fill_1 bd33_fill_2 bd33_fill_4

# Fix the router's seed
export OR_SEED = 1
