# ppm_logic in the stock OpenROAD flow

LOGIC_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# design
export DESIGN_NAME = ppm_logic
export DESIGN_NICKNAME = ppm_logic
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(LOGIC_DIR)/ppm_logic.sv
export SDC_FILE = $(LOGIC_DIR)/ppm_logic.sdc

# Read the source with yosys' own frontend, not slang. Only the former infers a
# latch with a clear as one cell, and slang's plain latch and gates would cost
# three more cells.

# latches with a clear onto dlhrq and dllrq
export LATCH_MAP_FILE = $(LOGIC_DIR)/cells_latch.v

# slow and fast corners from the kit
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# Keep the die at 95 um square. The platform's grid needs room for its TopMetal
# straps, and a smaller core stops at PDN-0185.
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5

# Keep the block to its four cells. Port buffers and the repair steps would only
# add leakage in power-down, and the routed timing is checked by catapulse.flow.
export DONT_BUFFER_PORTS = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1

# fell gates the two latches directly, so it needs no tree
export PRE_CTS_TCL = $(LOGIC_DIR)/cts.tcl

# fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
