# ==============================================================================
# config.mk    OpenROAD-flow-scripts setup of the routed block
# ==============================================================================

BLOCK_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT    := $(abspath $(BLOCK_HOME)/..)

export DESIGN_NAME  = pa15t_block
export PLATFORM     = pa15t
export PLATFORM_DIR = $(PROJECT)/build/platform/pa15t
export WORK_HOME    = $(PROJECT)/build/block
export NUM_CORES   ?= $(shell nproc)

# The netlist from block/generate.py is already mapped, so yosys is skipped
export SYNTH_NETLIST_FILES = $(WORK_HOME)/pa15t_block.v
export SDC_FILE            = $(BLOCK_HOME)/pa15t_block.sdc

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# block/generate.py sizes the core and die from the cell widths
include $(WORK_HOME)/area.mk

# ------------------------------------------------------------------------------
# Instances kept
# ------------------------------------------------------------------------------

# Every instance and signal net is marked dont_touch in 1_synth.odb
export POST_SYNTH_TCL = $(BLOCK_HOME)/keep.tcl

# REMOVE_ABC_BUFFERS = 1 replaces the floorplan repair_timing, which stops
# with RSZ-0022 while the library has no buffer, by remove_buffers. That
# leaves dont_touch instances alone, so buf_16 will stay in the block.
# Timing-driven placement would run remove_buffers and a virtual repair.
export REMOVE_ABC_BUFFERS = 1
export GPL_TIMING_DRIVEN  = 0

# Each tie output already drives one load
export SKIP_REPAIR_TIE_FANOUT = 1

# The library has no buffer yet, so every step that inserts one is left
# out: repair_design of the resize step and clock_tree_synthesis by the
# hook, and port buffering, CTS repair and the repairs after global
# routing by their switches
export PRE_RESIZE_TCL          = $(BLOCK_HOME)/no_buffer.tcl
export PRE_CTS_TCL             = $(BLOCK_HOME)/no_buffer.tcl
export DONT_BUFFER_PORTS       = 1
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1

# The library has no diode cell
export SKIP_ANTENNA_REPAIR          = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
