export DESIGN_NAME = sinc3
export PLATFORM    = ihp-sg13g2

# PROJECT FILES
# The flow runs in its own work folder, so the project's files are found from this file's folder.
export PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sinc3.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/sinc3.sdc

# Yosys's own frontend keeps the signed output in the netlist, which OpenSTA's
# Verilog reader refuses (STA-0171). The slang frontend writes it unsigned.
export SYNTH_HDL_FRONTEND = slang

# The clock is slow, so the adders are mapped for area.
export ABC_AREA = 1

# CORNERS
# Repair at both standard-cell corners, and over-fix hold a little so that the
# extraction after routing does not take a repaired path below zero.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The core is on the site grid (0.48 um) and the row grid (3.78 um), with 17.5 um or
# more around it for the platform's power ring. The cells fill about 55 % of it.
export DIE_AREA  = 0 0 240 240
export CORE_AREA = 17.76 18.9 222.24 219.24
export PLACE_DENSITY = 0.65

# ROUTING
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# Fill goes in after detailed routing, so only cells whose Metal1 is the rails alone.
# The decap cells' inner Metal1 can land on a route that is already there.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
