# Domino carry block, flow settings

BLOCK_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = obk_carry4
export DESIGN_NICKNAME = obk_carry4
export PLATFORM = obk

# take the structural netlist as it is, with no synthesis
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/obk_carry4.v
export VERILOG_FILES = $(BLOCK_DIR)/obk_carry4.v
export SDC_FILE = $(BLOCK_DIR)/obk_carry4.sdc

# four rows of 90 sites
export DIE_AREA = 0 0 50.6 32.64
export CORE_AREA = 4.6 5.44 46.0 27.2
export PLACE_DENSITY = 0.45

# Every optimisation that inserts or resizes cells is off, because the library has no buffer, inverter or tie cell.
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
export SKIP_REPAIR_TIE_FANOUT = 1
export REMOVE_ABC_BUFFERS = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_PRE_GRT = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export SKIP_LAST_GASP = 1
