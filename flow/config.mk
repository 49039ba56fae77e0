# The sequencer through the stock OpenROAD flow on sky130hd at 40 MHz, timed and repaired at the
# slow and fast corners. Paths count from this file's folder.
here := $(dir $(DESIGN_CONFIG))
export DESIGN_NAME = ansvelo_seq
export PLATFORM = sky130hd

# The compensation map's package first: the sequencer imports it in its header, which only the
# slang front end reads.
export VERILOG_FILES = $(here)../rtl/ansvelo_comp_map.sv $(here)../rtl/ansvelo_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(here)ansvelo_seq.sdc
# SDC_FILE is unset once the clock tree is built; post_cts.tcl and corner.tcl read this name.
export SEQ_SDC = $(here)ansvelo_seq.sdc

# About 100 cells of about 15 um2: a 70 um square core is filled to about a third, which leaves
# the router room on a block this small.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5 5 75 75
export PLACE_DENSITY = 0.5

export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(here)post_cts.tcl

# The machine is shared.
export NUM_CORES = 2
