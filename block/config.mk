# bw_strip through OpenROAD flow scripts, on the platform overlay that bulwarc.platform writes

BULWARC_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = bw_strip
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(BULWARC_HOME)/build/platform
export WORK_HOME ?= $(BULWARC_HOME)/build/strip
# domain, port and supply tables, which a strip from a pad list has in its own run folder
export BULWARC_TABLES = $(BULWARC_HOME)/block

# netlist read as written, with no synthesis
export VERILOG_FILES = $(BULWARC_HOME)/block/bw_strip.v
export SYNTH_NETLIST_FILES = $(VERILOG_FILES)
export SDC_FILE = $(BULWARC_HOME)/block/bw_strip.sdc

# The resizer takes bw_esd_sec for a buffer (CORE = PAD) and would remove it or put it on the ports,
# so it may use neither cell, buffers no port and touches no strip instance.
export DONT_USE_CELLS = bw_esd_sec bw_tiehilo
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = $(BULWARC_HOME)/block/dont_touch.tcl
export SKIP_REPAIR_TIE_FANOUT = 1

# The strip's antenna diodes come from bw_strip.v alone: any diode that the flow's repair added would be
# an instance that the strip netlist check refuses, so every form of the repair is off.
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_PRE_GRT = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# Eight rows of 384 sites, the first at y = 7.56 um, where the access check takes it. The 3.3 V
# domain's rows are cut into them after initialize_floorplan (block/domain.tcl, block/floorplan.tcl).
export DIE_AREA = 0 0 189.12 75.6
export CORE_AREA = 2.4 7.56 186.72 68.04
export POST_FLOORPLAN_TCL = $(BULWARC_HOME)/block/floorplan.tcl
export IO_CONSTRAINTS = $(BULWARC_HOME)/block/io.tcl
export TAPCELL_TCL = $(BULWARC_HOME)/block/tapcell.tcl
export PDN_TCL = $(BULWARC_HOME)/block/pdn.tcl

# placement and routing
export PLACE_DENSITY = 0.60
export FILL_CELLS = bw_fill
export OR_SEED = 42

# Half the cores or of make's JOBS, at least one, because make runs the characterisation beside the flow.
export NUM_CORES := $(shell cores=$${JOBS:-$$(nproc)}; echo $$(( cores > 1 ? cores / 2 : 1 )))
