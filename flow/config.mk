# flow/config.mk -- pga_ctrl through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2).
# Run by flow/run.sh, which puts every output in the run folder it is given
# (WORK_HOME); nothing is written under $FLOW_HOME or in the source tree.

FLOW_SRC := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PGA_ROOT := $(abspath $(FLOW_SRC)/..)
PDK_ROOT ?= /opt/pdk
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = pga_ctrl
export DESIGN_NICKNAME = pga_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(PGA_ROOT)/rtl/pga_ctrl.sv
export SDC_FILE      = $(FLOW_SRC)/constraint.sdc

# The flow places and routes the gate netlist that the analog benches simulate:
# build/logic/pga_ctrl_mapped.v, mapped by mk/logic.mk and turned into
# cells/pga_ctrl.spice by scripts/v2spice.py (flow/run.sh brings it up to date).
# Its own synthesis is skipped. Left to itself the flow maps the inverters to
# sg13g2_inv_2, removes the port-alias buffers and puts a sg13g2_buf_1 on every
# port (28 cells, sel and sel_b driven by x1 buffers; the README's logic part). Ports are
# not buffered here: the block's pins meet the pin cell and the analog switches,
# as in the pga's wiring, not a die's edge. Placement is not timing-driven, so
# no buffer is removed before placement; the resizer still repairs slew,
# capacitance, fanout, setup and hold at both corners, and benches/flow.py fails
# if the routed netlist is not the mapped one.
export SYNTH_NETLIST_FILES = $(PGA_ROOT)/build/logic/pga_ctrl_mapped.v
export DONT_BUFFER_PORTS   = 1
export GPL_TIMING_DRIVEN   = 0

# Timing at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners, each
# repaired, both from the kit's own Liberty (revision 0.1.4; the platform's copies
# are 0.1.3); the typical view is the one mk/logic.mk maps on.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# Hold repair aims 50 ps past zero so that a small change of parasitics between
# the flow's estimate and the final extraction leaves hold met.
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.0

# The platform's power ring (TopMetal1/2, 4.5 um off the core, 16.5 um wide in
# all) wants a core of 100 um or more, 20 um inside the die: the rows snap the
# core to 109.4 x 105.8 um (228 sites of 0.48 um, 28 rows of 3.78 um). Fourteen
# cells sit in it at about 1 % use; the core is the ring's, not the logic's.
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.40

# The platform's tracks miss the cells' grid: 0.48 um in x and 0.42 um in y on
# Metal1 to Metal5, and a layer adjustment of 0.3 (signoff help closing, ihp-sg13g2).
export MAKE_TRACKS   = $(FLOW_SRC)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SRC)/fastroute.tcl

# Fill cells only: the decap cells break the deck's rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# No clock reaches the block (a virtual clock times it): the clock-tree settings of
# signoff help closing (CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE, port budgets after the
# tree) have nothing to act on, and the CTS step reports no clock net.

# The only seed of the flow (detailed router).
export OR_SEED = 42

# The final slack of each corner apart, for benches/flow.py.
export POST_FINAL_REPORT_TCL = $(FLOW_SRC)/corner_slack.tcl
