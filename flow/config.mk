# The sequencer through the kit's stock OpenROAD flow (ORFS, platform sky130hd). flow/run.sh sets
# LAUFOLD_FLOW (this folder) and WORK_HOME (the run's folder) and runs it.
export DESIGN_NAME     = laufold_seq
export DESIGN_NICKNAME = laufold_seq
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(LAUFOLD_FLOW)/../rtl/laufold_seq.sv
export SDC_FILE        = $(LAUFOLD_FLOW)/laufold_seq.sdc
# The RTL's clock gate (a latch and an AND) becomes the kit's clock-gating cell, dlclkp_1.
export SYNTH_CANONICALIZE_TCL = $(LAUFOLD_FLOW)/laufold_icg_cell.tcl

# Repair at the slow and the fast corner (the sign-off's sky130hd corners), not at the typical one alone.
HD_LIB_DIR             = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The clock tree at 250 kHz needs no strength: clkbuf_1 alone. The stock choice, clkbuf_8 throughout (16 of
# them), took the macro's powered-down current at ff_hot from 253 to 394 nA (Laufold design failures).
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_1
# Port buffers: buf_2, where the stock choice is the delay cell clkdlybuf4s15_1; CLKG leaves through one for
# the clock generator.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# About 90 cells: a small core, loosely placed, with room for the power grid's met4 and met5 stripes
# (27 um pitch) and for hold buffers.
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.45
