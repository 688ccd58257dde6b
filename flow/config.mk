# Cauvo sequencer flow configuration

CAUVO_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = cauvo_sequencer
export DESIGN_NICKNAME = cauvo_sequencer
export PLATFORM = sky130hd

# Synthesised netlist, the same one that the SPICE and gate-level benches simulate
export VERILOG_FILES = $(CAUVO_ROOT)/rtl/cauvo_sequencer.sv
export SYNTH_NETLIST_FILES = $(CAUVO_ROOT)/build/rtl/cauvo_sequencer.v
export SDC_FILE = $(CAUVO_ROOT)/flow/cauvo_sequencer.sdc

# Corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52
export PLACE_DENSITY = 0.3

# Small clock tree and no port buffers, to keep the power-down leakage low
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_1
export DONT_BUFFER_PORTS = 1
