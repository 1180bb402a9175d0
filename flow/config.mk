# zt_ctrl on sky130hd: the OpenROAD-flow-scripts configuration. flow/run.sh runs it in a work
# folder outside the sources (make -f $FLOW_HOME/Makefile DESIGN_CONFIG=.../flow/config.mk).
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME   = zt_ctrl
export PLATFORM      = sky130hd
export VERILOG_FILES = $(FLOW_DIR)/../rtl/zt_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# Two corners, repaired together: slow at 1.60 V 100 C (the kit's nearest view to ss_hot,
# 1.62 V 125 C) and fast at 1.95 V -40 C (nearest to ff_cold, 1.98 V -40 C).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# A handful of cells (37, about 250 um2): a fixed die of 60.26 x 62.56 um and a core of
# 40.02 x 40.80 um on the site grid (0.46 x 2.72 um), wide enough that the platform's grid
# (stripes at a 27.2 um pitch, 13.6 um in) puts a VDD and a VSS stripe on met4 inside the core
# and three on met5 (6_final.def); the core is about 17% used, tap cells included.
export DIE_AREA  = 0 0 60.26 62.56
export CORE_AREA = 10.12 10.88 50.14 51.68
export PLACE_DENSITY = 0.30

# Repeatable: a fixed seed for the detailed router, two threads at most.
export OR_SEED   = 42
export NUM_CORES = 2

# Port buffers of plain buf_2 (the stock choice was clkdlybuf4s15_1), and the kit's delay
# buffers kept out: Magic's full rules find two licon.8a errors in each clkdlybuf4s15_1 of the
# kit's GDS (seen in the first run of this flow).
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2 \
                         sky130_fd_sc_hd__clkdlybuf4s18_1 sky130_fd_sc_hd__clkdlybuf4s18_2 \
                         sky130_fd_sc_hd__clkdlybuf4s25_1 sky130_fd_sc_hd__clkdlybuf4s25_2 \
                         sky130_fd_sc_hd__clkdlybuf4s50_1 sky130_fd_sc_hd__clkdlybuf4s50_2
