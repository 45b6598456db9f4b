# mp_pfd in the stock ORFS flow

PFD_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = mp_pfd
export DESIGN_NICKNAME = mp_pfd

# take the converted netlist as it is
export SYNTH_NETLIST_FILES = $(WORK_HOME)/netlist/mp_pfd.v
export SDC_FILE = $(PFD_FLOW_DIR)/mp_pfd.sdc
export POST_SYNTH_TCL = $(PFD_FLOW_DIR)/post_synth.tcl
export PRE_CTS_TCL = $(PFD_FLOW_DIR)/pre_cts.tcl
export CORNERS = slow fast

# small die with its own grid and the switch drives' pins side by side
export DIE_AREA = 0 0 40 40
export CORE_AREA = 4 4 36 36
export PLACE_DENSITY = 0.35
export PDN_TCL = $(PFD_FLOW_DIR)/pdn.tcl
export IO_CONSTRAINTS = $(PFD_FLOW_DIR)/io.tcl

# keep every step off the netlist
export DONT_BUFFER_PORTS = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_PIN_SWAP = 1
export SKIP_GATE_CLONING = 1
export SKIP_LAST_GASP = 1

# SKIP_BUFFER_REMOVAL is missing from variables.yaml, but util.tcl still passes it on.
export SKIP_BUFFER_REMOVAL = 1

# ODB refuses a diode on a dont-touch net (ODB-0373), so antenna violations are counted instead.
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

export NUM_CORES = 2
